* apc_mmd: the routed block's CDL, written by apportion-cells (apportion/block.py)
* from the block's netlist (6_final.v) and placement (6_final.def), hierarchical as
* the kit's deep LVS extracts it. Subcircuits: the library's
* (libs.ref/apc_sg13g2/cdl/apc_sg13g2.cdl), MOS bulks and ring wells as ports
* VPW/VNW; rings that merge across abutting cells are lifted to the top, one tap
* device per merged ring, A/P from the placed ring rectangles.

.SUBCKT apc_fb1415 A B C D E F VDD VSS Y VPW VNW
MPD f4 D f5 VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPF Y F f4 VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MND f2 D VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNE Y E f3 VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPB f4 B VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPA f4 A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPC f5 C VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNC f2 C VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNF f3 F VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPE Y E f4 VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNB f1 B f2 VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNA Y A f1 VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_nor2_1 A B VDD VSS Y VPW VNW
MNA Y A VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNB Y B VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA pm A VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPB Y B pm VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_sdff CLK D Q QB VDD VSS VPW VNW
MNCK CLKB CLK VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPCK CLKB CLK VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNDI DB D VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPDI DB D VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MNMP M CLKB D VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNMPB MB CLKB DB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPMK M MB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPMKB MB M VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNMK M MB MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMKB MB M MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMF MK CLK VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNXM XB M VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPXM XB M VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNXMB X MB VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPXMB X MB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNSP S CLK X VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNSPB SB CLK XB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPSK S SB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPSKB SB S VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNSK S SB SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSKB SB S SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSF SK CLKB VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ Q SB VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ Q SB VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNQB QB S VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQB QB S VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_buf_2 A VDD VSS Y VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=2.2635p P=22.5u
* ring device lifted to the block: RNTAP VDD well ntap1 A=2.5155p P=25.86u
MN1 n1 A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n1 A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 Y n1 VSS VPW sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP2 Y n1 VDD VNW sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS

.SUBCKT apc_div1415 CLK MODOUT OUT P VDD VSS VPW
XF1 CLK d1 q1 qb1 VDD VSS VPW VNW_1 apc_sdff
XF2 CLK q1 q2 qb2 VDD VSS VPW VNW_1 apc_sdff
XF3 CLK q2 q3 qb3 VDD VSS VPW VNW_0 apc_sdff
XF4 CLK q3 OUT qb4 VDD VSS VPW VNW_0 apc_sdff
XF5 CLK OUT q5 qb5 VDD VSS VPW VNW_0 apc_sdff
XF6 CLK q5 q6 qb6 VDD VSS VPW VNW_0 apc_sdff
XF7 CLK q6 q7 qb7 VDD VSS VPW VNW_1 apc_sdff
XF8 CLK q7 q8 qb8 VDD VSS VPW VNW_1 apc_sdff
XFB q7 q8 q6 P qb1 q5 VDD VSS d1 VPW VNW_2 apc_fb1415
XMO qb1 q2 VDD VSS MODOUT VPW VNW_2 apc_nor2_1
Rptap1_0 VSS VPW ptap1 A=7.6635p P=70.5u
Rptap1_1 VSS VPW ptap1 A=8.3295p P=77.16u
Rptap1_2 VSS VPW ptap1 A=10.53p P=108.42u
Rptap1_3 VSS VPW ptap1 A=11.196p P=115.08u
Rptap1_4 VSS VPW ptap1 A=8.586p P=82.5u
Rptap1_5 VSS VPW ptap1 A=9.756p P=95.88u
Rntap1_6 VDD VNW_0 ntap1 A=11.034p P=115.14u
Rntap1_7 VDD VNW_0 ntap1 A=11.826p P=123.48u
Rntap1_8 VDD VNW_1 ntap1 A=11.034p P=115.14u
Rntap1_9 VDD VNW_1 ntap1 A=11.826p P=123.48u
Rntap1_10 VDD VNW_2 ntap1 A=2.0835p P=22.02u
Rntap1_11 VDD VNW_2 ntap1 A=4.3875p P=43.8u
.ENDS

.SUBCKT apc_static23 CLK MODIN MODOUT OUT P VDD VSS VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=29.9115p P=268.26u
* ring device lifted to the block: RNTAP VDD well ntap1 A=30.1635p P=271.62u
MNCK CLKB CLK VSS VPW sg13_lv_nmos w=1.58u l=0.13u ng=2 m=1
MPCK CLKB CLK VDD VNW sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
MNAP MCB P na1 VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNAM na1 MODIN VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPAP MCB P VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPAM MCB MODIN VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNO1 D1 A1 o1 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNO2 o1 A2 VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNO3 o1 MCB VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPO1 D1 A1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPO2 D1 A2 o2 VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPO3 o2 MCB VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNF1DI F1_DB D1 VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF1DI F1_DB D1 VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF1_NMP F1_M CLKB D1 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NMPB F1_MB CLKB F1_DB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PMK F1_M F1_MB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PMKB F1_MB F1_M VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NMK F1_M F1_MB F1_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMKB F1_MB F1_M F1_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NMF F1_MK CLK VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NXM F1_XB F1_M VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXM F1_XB F1_M VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NXMB F1_X F1_MB VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF1_PXMB F1_X F1_MB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF1_NSP F1_S CLK F1_X VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_NSPB F1_SB CLK F1_XB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF1_PSK F1_S F1_SB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_PSKB F1_SB F1_S VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF1_NSK F1_S F1_SB F1_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSKB F1_SB F1_S F1_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF1_NSF F1_SK CLKB VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ1 A1 F1_SB VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ1 A1 F1_SB VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNOUT OUT F1_S VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPOUT OUT F1_S VDD VNW sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNQ1B A1B F1_S VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ1B A1B F1_S VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNR1 D2 A1B VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNR2 D2 A2 VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPR1 r1 A1B VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MPR2 D2 A2 r1 VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNF2DI F2_DB D2 VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF2DI F2_DB D2 VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF2_NMP F2_M CLKB D2 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NMPB F2_MB CLKB F2_DB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PMK F2_M F2_MB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PMKB F2_MB F2_M VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NMK F2_M F2_MB F2_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMKB F2_MB F2_M F2_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NMF F2_MK CLK VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NXM F2_XB F2_M VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXM F2_XB F2_M VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NXMB F2_X F2_MB VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF2_PXMB F2_X F2_MB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF2_NSP F2_S CLK F2_X VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_NSPB F2_SB CLK F2_XB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF2_PSK F2_S F2_SB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_PSKB F2_SB F2_S VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF2_NSK F2_S F2_SB F2_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSKB F2_SB F2_S F2_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF2_NSF F2_SK CLKB VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ2 A2 F2_SB VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ2 A2 F2_SB VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNE2 D3B D2 e1 VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MNEM e1 MODIN VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPE2 D3B D2 VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPEM D3B MODIN VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNF3DI D3 D3B VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPF3DI D3 D3B VDD VNW sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MF3_NMP F3_M CLKB D3 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NMPB F3_MB CLKB D3B VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PMK F3_M F3_MB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PMKB F3_MB F3_M VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NMK F3_M F3_MB F3_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMKB F3_MB F3_M F3_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NMF F3_MK CLK VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NXM F3_XB F3_M VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXM F3_XB F3_M VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NXMB F3_X F3_MB VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MF3_PXMB F3_X F3_MB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3_NSP F3_S CLK F3_X VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_NSPB F3_SB CLK F3_XB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3_PSK F3_S F3_SB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_PSKB F3_SB F3_S VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3_NSK F3_S F3_SB F3_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSKB F3_SB F3_S F3_SK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3_NSF F3_SK CLKB VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNY F3_Y F3_SB VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPY F3_Y F3_SB VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNYB F3_YB F3_S VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPYB F3_YB F3_S VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MF3R_NMP F3_R CLKB F3_Y VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3R_NMPB F3_RB CLKB F3_YB VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MF3R_PMK F3_R F3_RB VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3R_PMKB F3_RB F3_R VDD VNW sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMK F3_R F3_RB F3R_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMKB F3_RB F3_R F3R_MK VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MF3R_NMF F3R_MK CLK VSS VPW sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMOD MODOUT F3_RB VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPMOD MODOUT F3_RB VDD VNW sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_tspc23 CLK MODIN MODOUT OUT P VDD VSS VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=9.3915p P=85.86u
* ring device lifted to the block: RNTAP VDD well ntap1 A=9.6435p P=89.22u
MP1D n1 QB1 VDD VNW sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP1C A1 CLK n1 VNW sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN1D A1 QB1 VSS VPW sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP2C B1 CLK VDD VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN2A B1 A1 x1 VPW sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MNP B1 P y1 VPW sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MNF y1 MODOUT x1 VPW sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN2C x1 CLK VSS VPW sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD VNW sg13_lv_pmos w=1.305u l=0.13u ng=1 m=1
MN3B z1 B1 VSS VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN3C QB1 CLK z1 VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MPO OUT QB1 VDD VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNO OUT QB1 VSS VPW sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP4O n4 OUT VDD VNW sg13_lv_pmos w=0.625u l=0.13u ng=1 m=1
MP4M n4 MODIN VDD VNW sg13_lv_pmos w=0.24u l=0.13u ng=1 m=1
MP4C A2 CLK n4 VNW sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MN4M A2 MODIN m4 VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4O m4 OUT VSS VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5C B2 CLK VDD VNW sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MN5A B2 A2 x2 VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN5C x2 CLK VSS VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6B z2 B2 VSS VPW sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN6C QB2 CLK z2 VPW sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_tspc23_fs CLK MODIN MODOUT OUT P VDD VSS VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=9.3915p P=85.86u
* ring device lifted to the block: RNTAP VDD well ntap1 A=9.6435p P=89.22u
MP1D n1 QB1 VDD VNW sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
MP1C A1 CLK n1 VNW sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
MN1D A1 QB1 VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2C B1 CLK VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN2A B1 A1 x1 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNP B1 P y1 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNF y1 MODOUT x1 VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN2C x1 CLK VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD VNW sg13_lv_pmos w=1.63u l=0.13u ng=1 m=1
MN3B z1 B1 VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN3C QB1 CLK z1 VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPO OUT QB1 VDD VNW sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNO OUT QB1 VSS VPW sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4O n4 OUT VDD VNW sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP4M n4 MODIN VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP4C A2 CLK n4 VNW sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MN4M A2 MODIN m4 VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4O m4 OUT VSS VPW sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5C B2 CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN5A B2 A2 x2 VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN5C x2 CLK VSS VPW sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6B z2 B2 VSS VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN6C QB2 CLK z2 VPW sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_mmd CLK OUT P[4] P[3] P[2] P[1] P[0] VDD VSS
XBO m1 VDD VSS OUT VPW_0 VNW_0 apc_buf_2
XS1 CLK m2 m1 o1 P[0] VDD VSS VPW_0 VNW_0 apc_tspc23_fs
XS2 o1 m3 m2 o2 P[1] VDD VSS VPW_0 VNW_0 apc_tspc23
XS3 o2 m4 m3 o3 P[2] VDD VSS VPW_0 VNW_0 apc_static23
XS4 o3 m5 m4 o4 P[3] VDD VSS VPW_0 VNW_1 apc_static23
XS5 o4 m5 o5 P[4] VDD VSS VPW_0 apc_div1415
Rptap1_0 VSS VPW_0 ptap1 A=20.4435p P=185.58u
Rptap1_1 VSS VPW_0 ptap1 A=0.9675p P=10.98u
Rptap1_2 VSS VPW_0 ptap1 A=40.86p P=411.72u
Rntap1_3 VDD VNW_0 ntap1 A=39.2805p P=390.06u
Rntap1_4 VDD VNW_1 ntap1 A=30.9555p P=279.96u
* physical cells: 177; in the cell: ptap1 none; ntap1 none
.ENDS
