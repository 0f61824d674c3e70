Rectifier rhigh marker layers
=============================

The four gate returns are drawn as eight straight rhigh segments each (0.5 um by 42.5 um), joined in series by Metal2 at alternate ends.

The first extraction of the complete layout (``signoff extract signoff/rectifier.toml rectifier``) found no resistor. It reported that the resistor at (-97, -24.18) had no EXTBlock (111/0), so it was no device, and that the layout held 0 rhigh against 4 in the schematic. The gate nets GN1, GN2, GP1 and GP2 were left unmatched as a result.

The cause is that Magic writes rhigh without EXTBlock and without nSD (7/0). Only pSD, SalBlock, PolyRes and the poly are written.

The fix is the GDS post-step layout/rectifier_gds.py, which copies the pSD area of every rhigh cell onto nSD and EXTBlock in the top cell. The segments sit at a 1 um pitch, which leaves their implant and SalBlock areas 0.1 to 0.14 um apart. The post-step closes gaps up to 0.3 um on pSD, nSD, EXTBlock and SalBlock, so that neighbouring segments share one area as in the kit's multi-stripe rhigh. After the post-step the same command matched, and DRC (``signoff run signoff/rectifier.toml --only drc -v``) passed.

The post-step acts on every cell whose name starts with ``rhigh``. Any other drawn cell with rhigh or rppd needs the same layers.
