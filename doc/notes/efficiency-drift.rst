Efficiency record taken on a moving rail
========================================

The efficiency deck first kept a 200 ns record 1 us after presetting the rail, and counted only the load current as output. At tt, 2.0 V and 0.5 mA the rail still rose by 14.4 mV across that record, and the efficiency step rejected it (schematic, benches/efficiency.sp through `signoff sim`, 1 mV bound). Earlier runs without the bound read 82.2% because the power that charged the reservoir was not counted.

The cause is that the coil starts from rest while the rail is preset. The rail dips to about 1.55 V and then recovers with a time constant of about 0.25 us, so 1 us is not enough.

The fix has two parts. The deck now senses the current out of the rectifier's VRECT pin, so the reservoir is counted with the load. Every run of the drive search lasts 2.2 us and the record keeps the last 21 carrier cycles. The efficiency step integrates the last 20 whole cycles and fails when the rail moves by more than 1 mV between the first and the last cycle. At tt the drift is now 0.27 mV and the efficiency 84.75% (schematic, same bench).
