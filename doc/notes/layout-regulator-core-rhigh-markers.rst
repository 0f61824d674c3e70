Regulator core rhigh marker layers
==================================

The source resistors xrs1 and xrs2 are drawn as four straight rhigh segments each (1 um by 40 um), and xrready as 44 segments (0.5 um by 50 um). Each resistor is one generated cell with ``nx`` segments in a common guard ring. The segments are joined in series by Metal2 at alternate ends, so an even count brings both ends out at the top.

The first extraction (``signoff extract signoff/regulator_core.toml regulator_core``) found no resistor. It reported that the resistor at (1.21, 25.99) had no EXTBlock (111/0), so it was no device, and that the layout held 0 rhigh against 3 in the schematic. The nets tail, ready, sa and sb were left unmatched as a result.

Magic writes rhigh without EXTBlock and without nSD (7/0). The GDS post-step layout/regulator_core_gds.py now adds both layers over the poly of every segment and its contact heads, grown by 0.18 um (Rhi.c) as in the kit's rhigh cell. With that the same command matched.

The first DRC run (``signoff run signoff/regulator_core.toml --only drawn -v``) then showed EXTB.b (49 markers, minimum space 0.31 um) between neighbouring segments. The segments sit at a pitch of w plus 0.48 um, which leaves the grown areas 0.12 um apart. The post-step now closes gaps up to 0.4 um, so the segments of one resistor share one nSD and EXTBlock area. DRC passed after this change.
