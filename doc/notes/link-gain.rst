Link gain at full load
======================

The linear estimate of 0.61 V of coil peak per volt of drive at 0.5 mA predicted about 3.3 V of drive for 2.0 V rectified. The efficiency deck needed 4.33 V of drive at tt, 2.0 V and 0.5 mA (schematic, the efficiency deck in its first form, run outside sign-off).

The cause is that the estimate treats the rectifier as a linear load, while it conducts only near the coil peaks and draws that current in short pulses. The fix is to search the drive in every bench that needs a given rail, and to commit the minimum drive from a search on the whole chain instead of from the estimate.
