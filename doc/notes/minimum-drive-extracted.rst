Minimum drive on the extracted rectifier
========================================

The minimum_drive row failed in CI once the rectifier was simulated from its layout: the committed drive of 3.7572 V gave 1.576 V rectified at 0.5 mA and tt, above the row's 1.55 V.

Cause
-----

The drive had been found on the schematic rectifier with its estimated wire loads. The extracted rectifier gives a higher rail at the same drive, 1.576 V against 1.52 V, and the drive was not searched again when it replaced the schematic.

Fix
---

`make minimum-drive` was rerun on the extracted rectifier and regulator core and committed 3.6901 V, which gives 1.5188 V (quarel/tables/drive.toml). Every testbench that scales the drive (start-up at 1.2 times, overstress at 2.0 times, the chain and the carrier gaps) follows the table.
