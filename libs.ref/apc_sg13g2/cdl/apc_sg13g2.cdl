************************************************************************
* Library Name: apc_sg13g2
* Written by apportion-cells (apportion/views/cdl.py): the CDL of every
* cell, from topologies/*.yaml and cells/*.yaml -- do not edit.
************************************************************************

************************************************************************
* Cell Name: apc_buf_1  (topology buffer)
* Written by apportion-cells from topologies/buffer.yaml and
* cells/apc_buf_1.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_buf_1 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN1 n1 A VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 n1 A VDD well sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Y n1 VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y n1 VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=1.8315p P=18.66u
RNTAP VDD well ntap1 A=2.0835p P=22.02u
.ENDS

************************************************************************
* Cell Name: apc_buf_1_tapless  (topology buffer)
* Written by apportion-cells from topologies/buffer.yaml and
* cells/apc_buf_1_tapless.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_buf_1_tapless A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN1 n1 A VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 n1 A VDD VNW sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Y n1 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 Y n1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

************************************************************************
* Cell Name: apc_buf_2  (topology buffer)
* Written by apportion-cells from topologies/buffer.yaml and
* cells/apc_buf_2.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_buf_2 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN1 n1 A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n1 A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 Y n1 VSS sub! sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP2 Y n1 VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
RPTAP VSS sub! ptap1 A=2.2635p P=22.5u
RNTAP VDD well ntap1 A=2.5155p P=25.86u
.ENDS

************************************************************************
* Cell Name: apc_buf_4  (topology buffer)
* Written by apportion-cells from topologies/buffer.yaml and
* cells/apc_buf_4.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_buf_4 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN1 n1 A VSS sub! sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 n1 A VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN2 Y n1 VSS sub! sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP2 Y n1 VDD well sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
RPTAP VSS sub! ptap1 A=3.3435p P=32.1u
RNTAP VDD well ntap1 A=3.5955p P=35.46u
.ENDS

************************************************************************
* Cell Name: apc_div1415  (topology div_1415)
* Written by apportion-cells from topologies/div_1415.yaml and
* cells/apc_div1415.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_div1415 CLK MODOUT OUT P VDD VSS
*.PININFO CLK:I MODOUT:O OUT:O P:I VDD:B VSS:B
MNF7 D1 Q7 f1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF8 f1 Q8 f2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF6 f2 Q6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNFP f2 P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF1 D1 QB1 f3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF5 f3 Q5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPF7 f4 Q7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF8 f4 Q8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF6 f5 Q6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPFP f4 P f5 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF1 D1 QB1 f4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF5 D1 Q5 f4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MF1_NCK F1_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PCK F1_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF1_NDI F1_DB D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PDI F1_DB D1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF1_NMP F1_M F1_CLKB D1 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NMPB F1_MB F1_CLKB F1_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PMK F1_M F1_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PMKB F1_MB F1_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NMK F1_M F1_MB F1_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMKB F1_MB F1_M F1_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMF F1_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NXM F1_XB F1_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXM F1_XB F1_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NXMB F1_X F1_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXMB F1_X F1_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NSP F1_S CLK F1_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NSPB F1_SB CLK F1_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PSK F1_S F1_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PSKB F1_SB F1_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NSK F1_S F1_SB F1_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSKB F1_SB F1_S F1_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSF F1_SK F1_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NQ Q1 F1_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF1_PQ Q1 F1_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF1_NQB QB1 F1_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF1_PQB QB1 F1_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF2_NCK F2_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PCK F2_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF2_NDI F2_DB Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PDI F2_DB Q1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF2_NMP F2_M F2_CLKB Q1 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NMPB F2_MB F2_CLKB F2_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PMK F2_M F2_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PMKB F2_MB F2_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NMK F2_M F2_MB F2_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMKB F2_MB F2_M F2_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMF F2_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NXM F2_XB F2_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXM F2_XB F2_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NXMB F2_X F2_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXMB F2_X F2_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NSP F2_S CLK F2_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NSPB F2_SB CLK F2_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PSK F2_S F2_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PSKB F2_SB F2_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NSK F2_S F2_SB F2_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSKB F2_SB F2_S F2_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSF F2_SK F2_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NQ Q2 F2_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF2_PQ Q2 F2_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF2_NQB QB2 F2_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF2_PQB QB2 F2_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF3_NCK F3_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PCK F3_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF3_NDI F3_DB Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PDI F3_DB Q2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF3_NMP F3_M F3_CLKB Q2 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NMPB F3_MB F3_CLKB F3_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PMK F3_M F3_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PMKB F3_MB F3_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NMK F3_M F3_MB F3_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMKB F3_MB F3_M F3_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMF F3_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NXM F3_XB F3_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXM F3_XB F3_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NXMB F3_X F3_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXMB F3_X F3_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NSP F3_S CLK F3_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NSPB F3_SB CLK F3_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PSK F3_S F3_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PSKB F3_SB F3_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NSK F3_S F3_SB F3_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSKB F3_SB F3_S F3_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSF F3_SK F3_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NQ Q3 F3_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF3_PQ Q3 F3_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF3_NQB QB3 F3_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF3_PQB QB3 F3_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF4_NCK F4_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF4_PCK F4_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF4_NDI F4_DB Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF4_PDI F4_DB Q3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF4_NMP F4_M F4_CLKB Q3 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF4_NMPB F4_MB F4_CLKB F4_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF4_PMK F4_M F4_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF4_PMKB F4_MB F4_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF4_NMK F4_M F4_MB F4_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NMKB F4_MB F4_M F4_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NMF F4_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NXM F4_XB F4_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF4_PXM F4_XB F4_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF4_NXMB F4_X F4_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF4_PXMB F4_X F4_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF4_NSP F4_S CLK F4_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF4_NSPB F4_SB CLK F4_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF4_PSK F4_S F4_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF4_PSKB F4_SB F4_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF4_NSK F4_S F4_SB F4_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NSKB F4_SB F4_S F4_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NSF F4_SK F4_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF4_NQ OUT F4_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF4_PQ OUT F4_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF4_NQB QB4 F4_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF4_PQB QB4 F4_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF5_NCK F5_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF5_PCK F5_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF5_NDI F5_DB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF5_PDI F5_DB OUT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF5_NMP F5_M F5_CLKB OUT VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF5_NMPB F5_MB F5_CLKB F5_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF5_PMK F5_M F5_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF5_PMKB F5_MB F5_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF5_NMK F5_M F5_MB F5_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NMKB F5_MB F5_M F5_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NMF F5_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NXM F5_XB F5_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF5_PXM F5_XB F5_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF5_NXMB F5_X F5_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF5_PXMB F5_X F5_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF5_NSP F5_S CLK F5_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF5_NSPB F5_SB CLK F5_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF5_PSK F5_S F5_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF5_PSKB F5_SB F5_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF5_NSK F5_S F5_SB F5_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NSKB F5_SB F5_S F5_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NSF F5_SK F5_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF5_NQ Q5 F5_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF5_PQ Q5 F5_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF5_NQB QB5 F5_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF5_PQB QB5 F5_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF6_NCK F6_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF6_PCK F6_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF6_NDI F6_DB Q5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF6_PDI F6_DB Q5 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF6_NMP F6_M F6_CLKB Q5 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF6_NMPB F6_MB F6_CLKB F6_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF6_PMK F6_M F6_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF6_PMKB F6_MB F6_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF6_NMK F6_M F6_MB F6_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NMKB F6_MB F6_M F6_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NMF F6_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NXM F6_XB F6_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF6_PXM F6_XB F6_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF6_NXMB F6_X F6_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF6_PXMB F6_X F6_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF6_NSP F6_S CLK F6_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF6_NSPB F6_SB CLK F6_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF6_PSK F6_S F6_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF6_PSKB F6_SB F6_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF6_NSK F6_S F6_SB F6_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NSKB F6_SB F6_S F6_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NSF F6_SK F6_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF6_NQ Q6 F6_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF6_PQ Q6 F6_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF6_NQB QB6 F6_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF6_PQB QB6 F6_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF7_NCK F7_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF7_PCK F7_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF7_NDI F7_DB Q6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF7_PDI F7_DB Q6 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF7_NMP F7_M F7_CLKB Q6 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF7_NMPB F7_MB F7_CLKB F7_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF7_PMK F7_M F7_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF7_PMKB F7_MB F7_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF7_NMK F7_M F7_MB F7_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NMKB F7_MB F7_M F7_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NMF F7_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NXM F7_XB F7_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF7_PXM F7_XB F7_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF7_NXMB F7_X F7_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF7_PXMB F7_X F7_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF7_NSP F7_S CLK F7_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF7_NSPB F7_SB CLK F7_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF7_PSK F7_S F7_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF7_PSKB F7_SB F7_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF7_NSK F7_S F7_SB F7_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NSKB F7_SB F7_S F7_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NSF F7_SK F7_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF7_NQ Q7 F7_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF7_PQ Q7 F7_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF7_NQB QB7 F7_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF7_PQB QB7 F7_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF8_NCK F8_CLKB CLK VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF8_PCK F8_CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MF8_NDI F8_DB Q7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF8_PDI F8_DB Q7 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF8_NMP F8_M F8_CLKB Q7 VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF8_NMPB F8_MB F8_CLKB F8_DB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF8_PMK F8_M F8_MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF8_PMKB F8_MB F8_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF8_NMK F8_M F8_MB F8_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NMKB F8_MB F8_M F8_MK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NMF F8_MK CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NXM F8_XB F8_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF8_PXM F8_XB F8_M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF8_NXMB F8_X F8_MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF8_PXMB F8_X F8_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF8_NSP F8_S CLK F8_X VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF8_NSPB F8_SB CLK F8_XB VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF8_PSK F8_S F8_SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF8_PSKB F8_SB F8_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF8_NSK F8_S F8_SB F8_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NSKB F8_SB F8_S F8_SK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NSF F8_SK F8_CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF8_NQ Q8 F8_SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF8_PQ Q8 F8_SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MF8_NQB QB8 F8_S VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MF8_PQB QB8 F8_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNM1 MODOUT QB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNM2 MODOUT Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM1 m1 QB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPM2 MODOUT Q2 m1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ENDS

************************************************************************
* Cell Name: apc_fb1415  (topology fb1415)
* Written by apportion-cells from topologies/fb1415.yaml and
* cells/apc_fb1415.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_fb1415 A B C D E F VDD VSS Y
*.PININFO A:I B:I C:I D:I E:I F:I VDD:B VSS:B Y:O
MPD f4 D f5 well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF Y F f4 well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MND f2 D VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNE Y E f3 sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPB f4 B VDD well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPA f4 A VDD well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPC f5 C VDD well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNC f2 C VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF f3 F VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPE Y E f4 well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNB f1 B f2 sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNA Y A f1 sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=3.3435p P=32.1u
RNTAP VDD well ntap1 A=3.5955p P=35.46u
.ENDS

************************************************************************
* Cell Name: apc_fill_1  (topology fill)
* Written by apportion-cells from topologies/fill.yaml and
* cells/apc_fill_1.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name: apc_fill_2  (topology fill)
* Written by apportion-cells from topologies/fill.yaml and
* cells/apc_fill_2.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name: apc_inv_1  (topology inverter)
* Written by apportion-cells from topologies/inverter.yaml and
* cells/apc_inv_1.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_inv_1 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN Y A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD well sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=1.3995p P=14.82u
RNTAP VDD well ntap1 A=1.6515p P=18.18u
.ENDS

************************************************************************
* Cell Name: apc_inv_1_tapless  (topology inverter)
* Written by apportion-cells from topologies/inverter.yaml and
* cells/apc_inv_1_tapless.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_inv_1_tapless A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

************************************************************************
* Cell Name: apc_inv_2  (topology inverter)
* Written by apportion-cells from topologies/inverter.yaml and
* cells/apc_inv_2.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_inv_2 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN Y A VSS sub! sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP Y A VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
RPTAP VSS sub! ptap1 A=1.8315p P=18.66u
RNTAP VDD well ntap1 A=2.0835p P=22.02u
.ENDS

************************************************************************
* Cell Name: apc_inv_4  (topology inverter)
* Written by apportion-cells from topologies/inverter.yaml and
* cells/apc_inv_4.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_inv_4 A VDD VSS Y
*.PININFO A:I VDD:B VSS:B Y:O
MN Y A VSS sub! sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP Y A VDD well sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
RPTAP VSS sub! ptap1 A=2.4795p P=24.42u
RNTAP VDD well ntap1 A=2.7315p P=27.78u
.ENDS

************************************************************************
* Cell Name: apc_nor2_1  (topology nor2)
* Written by apportion-cells from topologies/nor2.yaml and
* cells/apc_nor2_1.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_nor2_1 A B VDD VSS Y
*.PININFO A:I B:I VDD:B VSS:B Y:O
MNA Y A VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNB Y B VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA pm A VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPB Y B pm well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=1.8315p P=18.66u
RNTAP VDD well ntap1 A=2.0835p P=22.02u
.ENDS

************************************************************************
* Cell Name: apc_sdff  (topology sdff)
* Written by apportion-cells from topologies/sdff.yaml and
* cells/apc_sdff.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_sdff CLK D Q QB VDD VSS
*.PININFO CLK:I D:I Q:O QB:O VDD:B VSS:B
MNCK CLKB CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPCK CLKB CLK VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNDI DB D VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPDI DB D VDD well sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MNMP M CLKB D sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNMPB MB CLKB DB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPMK M MB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPMKB MB M VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNMK M MB MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMKB MB M MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMF MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNXM XB M VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPXM XB M VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNXMB X MB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPXMB X MB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNSP S CLK X sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNSPB SB CLK XB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPSK S SB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPSKB SB S VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNSK S SB SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSKB SB S SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSF SK CLKB VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ Q SB VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ Q SB VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNQB QB S VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQB QB S VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=7.6635p P=70.5u
RNTAP VDD well ntap1 A=7.9155p P=73.86u
.ENDS

************************************************************************
* Cell Name: apc_static23  (topology static_23)
* Written by apportion-cells from topologies/static_23.yaml and
* cells/apc_static23.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_static23 CLK MODIN MODOUT OUT P VDD VSS
*.PININFO CLK:I MODIN:I MODOUT:O OUT:O P:I VDD:B VSS:B
MNCK CLKB CLK VSS sub! sg13_lv_nmos w=1.58u l=0.13u ng=2 m=1
MPCK CLKB CLK VDD well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
MNAP MCB P na1 sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNAM na1 MODIN VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPAP MCB P VDD well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPAM MCB MODIN VDD well sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNO1 D1 A1 o1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNO2 o1 A2 VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNO3 o1 MCB VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPO1 D1 A1 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPO2 D1 A2 o2 well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPO3 o2 MCB VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNF1DI F1_DB D1 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF1DI F1_DB D1 VDD well sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF1_NMP F1_M CLKB D1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NMPB F1_MB CLKB F1_DB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PMK F1_M F1_MB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PMKB F1_MB F1_M VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NMK F1_M F1_MB F1_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMKB F1_MB F1_M F1_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMF F1_MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NXM F1_XB F1_M VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXM F1_XB F1_M VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NXMB F1_X F1_MB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXMB F1_X F1_MB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NSP F1_S CLK F1_X sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NSPB F1_SB CLK F1_XB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PSK F1_S F1_SB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PSKB F1_SB F1_S VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NSK F1_S F1_SB F1_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSKB F1_SB F1_S F1_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSF F1_SK CLKB VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ1 A1 F1_SB VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ1 A1 F1_SB VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNOUT OUT F1_S VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPOUT OUT F1_S VDD well sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNQ1B A1B F1_S VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ1B A1B F1_S VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNR1 D2 A1B VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNR2 D2 A2 VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPR1 r1 A1B VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPR2 D2 A2 r1 well sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNF2DI F2_DB D2 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF2DI F2_DB D2 VDD well sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF2_NMP F2_M CLKB D2 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NMPB F2_MB CLKB F2_DB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PMK F2_M F2_MB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PMKB F2_MB F2_M VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NMK F2_M F2_MB F2_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMKB F2_MB F2_M F2_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMF F2_MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NXM F2_XB F2_M VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXM F2_XB F2_M VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NXMB F2_X F2_MB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXMB F2_X F2_MB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NSP F2_S CLK F2_X sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NSPB F2_SB CLK F2_XB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PSK F2_S F2_SB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PSKB F2_SB F2_S VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NSK F2_S F2_SB F2_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSKB F2_SB F2_S F2_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSF F2_SK CLKB VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ2 A2 F2_SB VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ2 A2 F2_SB VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNE2 D3B D2 e1 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MNEM e1 MODIN VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPE2 D3B D2 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPEM D3B MODIN VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNF3DI D3 D3B VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF3DI D3 D3B VDD well sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF3_NMP F3_M CLKB D3 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NMPB F3_MB CLKB D3B sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PMK F3_M F3_MB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PMKB F3_MB F3_M VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NMK F3_M F3_MB F3_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMKB F3_MB F3_M F3_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMF F3_MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NXM F3_XB F3_M VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXM F3_XB F3_M VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NXMB F3_X F3_MB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXMB F3_X F3_MB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NSP F3_S CLK F3_X sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NSPB F3_SB CLK F3_XB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PSK F3_S F3_SB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PSKB F3_SB F3_S VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NSK F3_S F3_SB F3_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSKB F3_SB F3_S F3_SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSF F3_SK CLKB VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNY F3_Y F3_SB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPY F3_Y F3_SB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNYB F3_YB F3_S VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPYB F3_YB F3_S VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3R_NMP F3_R CLKB F3_Y sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3R_NMPB F3_RB CLKB F3_YB sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3R_PMK F3_R F3_RB VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3R_PMKB F3_RB F3_R VDD well sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMK F3_R F3_RB F3R_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMKB F3_RB F3_R F3R_MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMF F3R_MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMOD MODOUT F3_RB VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPMOD MODOUT F3_RB VDD well sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=29.9115p P=268.26u
RNTAP VDD well ntap1 A=30.1635p P=271.62u
.ENDS

************************************************************************
* Cell Name: apc_tap  (topology tap)
* Written by apportion-cells from topologies/tap.yaml and
* cells/apc_tap.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tap VDD VSS
*.PININFO VDD:B VSS:B
RPTAP VSS sub! ptap1 A=0.9675p P=10.98u
RNTAP VDD well ntap1 A=1.2195p P=14.34u
.ENDS

************************************************************************
* Cell Name: apc_tiehi  (topology tiehi)
* Written by apportion-cells from topologies/tiehi.yaml and
* cells/apc_tiehi.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN x x VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP HI x VDD well sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=1.3995p P=14.82u
RNTAP VDD well ntap1 A=1.6515p P=18.18u
.ENDS

************************************************************************
* Cell Name: apc_tielo  (topology tielo)
* Written by apportion-cells from topologies/tielo.yaml and
* cells/apc_tielo.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN LO x VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP x x VDD well sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=1.3995p P=14.82u
RNTAP VDD well ntap1 A=1.6515p P=18.18u
.ENDS

************************************************************************
* Cell Name: apc_tspc23  (topology tspc_23)
* Written by apportion-cells from topologies/tspc_23.yaml and
* cells/apc_tspc23.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tspc23 CLK MODIN MODOUT OUT P VDD VSS
*.PININFO CLK:I MODIN:I MODOUT:O OUT:O P:I VDD:B VSS:B
MP1D n1 QB1 VDD well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP1C A1 CLK n1 well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN1D A1 QB1 VSS sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP2C B1 CLK VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN2A B1 A1 x1 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MNP B1 P y1 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MNF y1 MODOUT x1 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN2C x1 CLK VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD well sg13_lv_pmos w=1.305u l=0.13u ng=1 m=1
MN3B z1 B1 VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN3C QB1 CLK z1 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MPO OUT QB1 VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNO OUT QB1 VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP4O n4 OUT VDD well sg13_lv_pmos w=0.625u l=0.13u ng=1 m=1
MP4M n4 MODIN VDD well sg13_lv_pmos w=0.24u l=0.13u ng=1 m=1
MP4C A2 CLK n4 well sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MN4M A2 MODIN m4 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4O m4 OUT VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5C B2 CLK VDD well sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MN5A B2 A2 x2 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN5C x2 CLK VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6B z2 B2 VSS sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN6C QB2 CLK z2 sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=9.3915p P=85.86u
RNTAP VDD well ntap1 A=9.6435p P=89.22u
.ENDS

************************************************************************
* Cell Name: apc_tspc23_fs  (topology tspc_23)
* Written by apportion-cells from topologies/tspc_23.yaml and
* cells/apc_tspc23_fs.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tspc23_fs CLK MODIN MODOUT OUT P VDD VSS
*.PININFO CLK:I MODIN:I MODOUT:O OUT:O P:I VDD:B VSS:B
MP1D n1 QB1 VDD well sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
MP1C A1 CLK n1 well sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
MN1D A1 QB1 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2C B1 CLK VDD well sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2A B1 A1 x1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNP B1 P y1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNF y1 MODOUT x1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN2C x1 CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD well sg13_lv_pmos w=1.63u l=0.13u ng=1 m=1
MN3B z1 B1 VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN3C QB1 CLK z1 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPO OUT QB1 VDD well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNO OUT QB1 VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4O n4 OUT VDD well sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP4M n4 MODIN VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP4C A2 CLK n4 well sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MN4M A2 MODIN m4 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4O m4 OUT VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5C B2 CLK VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN5A B2 A2 x2 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN5C x2 CLK VSS sub! sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6B z2 B2 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN6C QB2 CLK z2 sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=9.3915p P=85.86u
RNTAP VDD well ntap1 A=9.6435p P=89.22u
.ENDS

************************************************************************
* Cell Name: apc_tspc_dff  (topology tspc_dff)
* Written by apportion-cells from topologies/tspc_dff.yaml and
* cells/apc_tspc_dff.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tspc_dff CLK D Q QB VDD VSS
*.PININFO CLK:I D:I Q:O QB:O VDD:B VSS:B
MP1 n1 D VDD well sg13_lv_pmos w=1.28u l=0.13u ng=1 m=1
MP2 A CLK n1 well sg13_lv_pmos w=1.09u l=0.13u ng=1 m=1
MN1 A D VSS sub! sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MP3 B CLK VDD well sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1
MN2 B A n2 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN3 n2 CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4 QB B VDD well sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MN4 n3 B VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN5 QB CLK n3 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN6 Q QB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP6 Q QB VDD well sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=4.6395p P=43.62u
RNTAP VDD well ntap1 A=4.8915p P=46.98u
.ENDS

************************************************************************
* Cell Name: apc_tspc_div2  (topology tspc_div2)
* Written by apportion-cells from topologies/tspc_div2.yaml and
* cells/apc_tspc_div2.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tspc_div2 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MP1 n1 QB VDD well sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
MP2 A CLK n1 well sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN1 A QB VSS sub! sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MP3 B CLK VDD well sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1
MN2 B A n2 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN3 n2 CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4 QB B VDD well sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MN4 n3 B VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN5 QB CLK n3 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN6 Q QB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP6 Q QB VDD well sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=4.6395p P=43.62u
RNTAP VDD well ntap1 A=4.8915p P=46.98u
.ENDS
