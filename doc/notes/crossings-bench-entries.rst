Crossings configuration and its bench entries
=============================================

The first crossings run voided chain_minimum at slow_cold_high_rail and fast_hot_low_rail. ngspice stopped with ".nodeset syntax error" on the supply hints (v(xsupply.xreference.ngate) and the rest), and the run ended with "incomplete or empty netlist" (make crossings, schematic).

The crossings configuration carried its own copy of each bench entry. The sign-off entry of chain_minimum had since gained ``--hint-scope xquarel``, which moves the hints of benches/nodesets.spice under the macro instance. The copy still ran the deck without it, so every hint named a node that the chain bench does not have.

The crossings configuration now includes the sign-off configuration of the whole macro and adds only its corners and the limiter bench. Its bench entries therefore follow every change to the sign-off ones. When the limiter bench gets an entry of its own in the sign-off configuration, the one in the crossings configuration must be removed, because included files cannot override each other.
