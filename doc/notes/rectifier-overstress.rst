Rectifier overstress at the top of the rail range
=================================================

At 3.0 V rectified and 10 uA the largest rectifier device voltage was 3.21 V (NMOS gate to drain), and the largest drain-source voltage was 3.14 V. Both are over the kit's 3.0 V (tt, schematic, the efficiency deck in its first form at 3.0 V and 10 uA, run outside sign-off).

The cause is that the off NMOS drain reaches VRECT plus the PMOS drop while its restored gate sits slightly below VSS. The off PMOS likewise sees VRECT plus the NMOS drop. No gate swing can bring these under 3.0 V while the link is free to lift the rail to 3.0 V. With the rail forced to 2.65 V at twice the minimum drive, the rectifier sank 1.7 mA and the largest device voltage was 3.00 V, so the rail must stay near 2.6 V or below whenever the link is strong.

The fix is the rail limiter (circuits/limiter.spice), placed in the macro beside the rectifier and outside the supply core, so the DC benches can still hold the rail at 3.0 V. It compares a tap of VRECT with VREF and shunts the excess current to VSS. The notes on the limiter threshold and on the limiter before the bias is up give its design.

The overstress bench drives the whole macro at twice the minimum drive (drive_min of 3.4 V, provisional) and 10 uA from carrier onset for 4 us. The results below come from that bench (`signoff sim`, schematic). The settled figures are averages over the last 0.5 us, and the spread of 100 ns averages over that time shows that the loop does not ring.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled rail (V)
     - Largest rail (V)
     - Largest device voltage (V)
     - Shunt current (mA)
     - Spread of 100 ns averages (mV)
   * - tt
     - 2.521
     - 2.561
     - 2.891
     - 1.77
     - 6.9
   * - ss_cold
     - 2.520
     - 2.545
     - 2.874
     - 1.80
     - 13.0
   * - ff_hot
     - 2.512
     - 2.639
     - 2.988
     - 1.73
     - 3.4

Note that the rail at ss_cold is still rising at 4 us, because VREF settles slowly (0.920 V at 4 us against 0.930 V). A 7 us run of the same deck reached 2.58 V at 6.5 us with 2.924 V as the largest device voltage (exploratory run, schematic). At ff_hot the largest device voltage leaves only 12 mV of margin. It comes at 1.45 us, when the rail peaks at 2.64 V because VREF overshoots to 0.921 V during the reference start-up against 0.859 V settled, and the limiter threshold follows VREF.

At 2.5 times the minimum drive (8.5 V) the shunt sank 3.5 mA at tt and the largest device voltage was 2.967 V (exploratory run with the first kick capacitor, schematic). That is the largest drive checked that stays within 3.0 V. The other corners were not run at that drive.
