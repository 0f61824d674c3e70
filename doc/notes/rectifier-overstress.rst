Rectifier overstress at 3.0 V rectified
=======================================

At 3.0 V rectified and 10 uA the largest rectifier device voltage is 3.21 V (NMOS gate to drain), and the largest drain-source voltage is 3.14 V. Both are over the kit's 3.0 V (tt, schematic, benches/draft/efficiency.sp run outside sign-off).

The cause is that the off NMOS drain reaches VRECT plus the PMOS drop while its restored gate sits slightly below VSS. No fix is in place yet. The candidates are a lower ceiling on VRECT, a clamp on VRECT, or a cascode on the drain side. The case stays on the pending list as device_voltage_row.
