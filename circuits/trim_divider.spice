* Trimmed feedback divider

.subckt trim_divider VRECT VSS VOUT VFB TRIM0 TRIM1 TRIM2 TRIM3

* trim complements
xmti0p trimb0 TRIM0 VRECT VRECT sg13_hv_pmos w=0.3u l=0.5u ng=1
xmti0n trimb0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
xmti1p trimb1 TRIM1 VRECT VRECT sg13_hv_pmos w=0.3u l=0.5u ng=1
xmti1n trimb1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
xmti2p trimb2 TRIM2 VRECT VRECT sg13_hv_pmos w=0.3u l=0.5u ng=1
xmti2n trimb2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
xmti3p trimb3 TRIM3 VRECT VRECT sg13_hv_pmos w=0.3u l=0.5u ng=1
xmti3n trimb3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1

* divider, 17 rhigh segments, w=2u for matching area
xrf0 VOUT tap0 VSS rhigh w=2u l=401.07u b=0
xrf1 tap0 tap1 VSS rhigh w=2u l=4.88u b=0
xrf2 tap1 tap2 VSS rhigh w=2u l=4.74u b=0
xrf3 tap2 tap3 VSS rhigh w=2u l=4.60u b=0
xrf4 tap3 tap4 VSS rhigh w=2u l=4.48u b=0
xrf5 tap4 tap5 VSS rhigh w=2u l=4.35u b=0
xrf6 tap5 tap6 VSS rhigh w=2u l=4.23u b=0
xrf7 tap6 tap7 VSS rhigh w=2u l=4.12u b=0
xrf8 tap7 tap8 VSS rhigh w=2u l=4.01u b=0
xrf9 tap8 tap9 VSS rhigh w=2u l=3.91u b=0
xrf10 tap9 tap10 VSS rhigh w=2u l=3.81u b=0
xrf11 tap10 tap11 VSS rhigh w=2u l=3.71u b=0
xrf12 tap11 tap12 VSS rhigh w=2u l=3.61u b=0
xrf13 tap12 tap13 VSS rhigh w=2u l=3.53u b=0
xrf14 tap13 tap14 VSS rhigh w=2u l=3.44u b=0
xrf15 tap14 tap15 VSS rhigh w=2u l=3.36u b=0
xrf16 tap15 VSS VSS rhigh w=2u l=273.46u b=0

* tap tree, one level per trim bit
xms0_0 tap0 trimb0 sel0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_1 tap1 TRIM0 sel0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_2 tap2 trimb0 sel0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_3 tap3 TRIM0 sel0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_4 tap4 trimb0 sel0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_5 tap5 TRIM0 sel0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_6 tap6 trimb0 sel0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_7 tap7 TRIM0 sel0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_8 tap8 trimb0 sel0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_9 tap9 TRIM0 sel0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_10 tap10 trimb0 sel0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_11 tap11 TRIM0 sel0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_12 tap12 trimb0 sel0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_13 tap13 TRIM0 sel0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_14 tap14 trimb0 sel0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms0_15 tap15 TRIM0 sel0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_0 sel0_0 trimb1 sel1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_1 sel0_1 TRIM1 sel1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_2 sel0_2 trimb1 sel1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_3 sel0_3 TRIM1 sel1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_4 sel0_4 trimb1 sel1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_5 sel0_5 TRIM1 sel1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_6 sel0_6 trimb1 sel1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms1_7 sel0_7 TRIM1 sel1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms2_0 sel1_0 trimb2 sel2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms2_1 sel1_1 TRIM2 sel2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms2_2 sel1_2 trimb2 sel2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms2_3 sel1_3 TRIM2 sel2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms3_0 sel2_0 trimb3 VFB VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms3_1 sel2_1 TRIM3 VFB VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends trim_divider
