* Trim pin ties

* Tie each TRIM pin to VRECT or VSS by the bits bit0..bit3.
.subckt trim_ties VRECT VSS TRIM0 TRIM1 TRIM2 TRIM3 bit0=0 bit1=0 bit2=0 bit3=0
etrim0 TRIM0 VSS VRECT VSS {bit0}
etrim1 TRIM1 VSS VRECT VSS {bit1}
etrim2 TRIM2 VSS VRECT VSS {bit2}
etrim3 TRIM3 VSS VRECT VSS {bit3}
.ends trim_ties
