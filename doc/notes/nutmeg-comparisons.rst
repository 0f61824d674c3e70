Comparisons in nutmeg let lines
===============================

The first start-up, chain and carrier-gap testbenches computed their pass tests with lines such as ``let good = (abs(out / 1.1 - 1) < 0.08) & (v(pg) > 0.5 * out)``. ngspice's control language reads ``<`` and ``>`` on a ``let`` line as redirection, so the line wrote a file named after the right-hand side and kept only the left operand. A small deck showed it (a ramp from 0 to 1 V, ``let good = v(a) > 0.5`` returned the ramp itself and wrote a file named ``0.5``). The start-up time, the power-good flag of the chain testbench and the carrier-gap check were wrong in the same way.

The fix uses the operators ``gt``, ``lt`` and ``and`` on every ``let`` line. Comparisons in ``if`` conditions are parsed as expressions and are not affected.
