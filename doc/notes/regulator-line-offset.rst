Regulator offset against the rail
=================================

With the new input stage in place, VOUT fell by 14 mV as the rail rose from 1.5 to 3.0 V (tt, 10 uA, code 9, schematic, line operating points). VSET did not move, and the offset of VFB against VSET went from -3.9 mV at 1.5 V to -9.7 mV at 3.0 V.

The two NMOS mirror outputs of the amplifier saw different drain voltages. The one that feeds the common-gate device sits at its source, about 0.26 V, while the one that feeds the PMOS mirror had its drain on the PMOS diode, one Vsg below VRECT, so channel-length modulation moved its current with the rail. The source degeneration of the input pair lowers the amplifier's Gm, which makes the same current error a larger offset.

A copy of the common-gate device now cascodes the mirrored branch, with its gate on the same bias, so both NMOS outputs sit at the same drain voltage. The spread over the rail fell to 0.37 mV (72 dB of line rejection) and the offset to 0.2 mV (same run).
