* apc_div1415: the routed block's CDL, written by apportion-cells (apportion/block.py)
* from the block's netlist (6_final.v) and placement (6_final.def), hierarchical as
* the kit's deep LVS extracts it. Subcircuits: the library's
* (libs.ref/apc_sg13g2/cdl/apc_sg13g2.cdl), MOS bulks and ring wells as ports
* VPW/VNW; rings that merge across abutting cells are lifted to the top, one tap
* device per merged ring, A/P from the placed ring rectangles.

.SUBCKT apc_fb1415 A B C D E F VDD VSS Y VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=3.3435p P=32.1u
* ring device lifted to the block: RNTAP VDD well ntap1 A=3.5955p P=35.46u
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
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=1.8315p P=18.66u
* ring device lifted to the block: RNTAP VDD well ntap1 A=2.0835p P=22.02u
MNA Y A VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNB Y B VSS VPW sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA pm A VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPB Y B pm VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ENDS

.SUBCKT apc_sdff CLK D Q QB VDD VSS VPW VNW
* ring device lifted to the block: RPTAP VSS sub! ptap1 A=7.6635p P=70.5u
* ring device lifted to the block: RNTAP VDD well ntap1 A=7.9155p P=73.86u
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

.SUBCKT apc_div1415 CLK MODOUT OUT P VDD VSS
XF1 CLK d1 q1 qb1 VDD VSS VPW_0 VNW_1 apc_sdff
XF2 CLK q1 q2 qb2 VDD VSS VPW_0 VNW_1 apc_sdff
XF3 CLK q2 q3 qb3 VDD VSS VPW_0 VNW_0 apc_sdff
XF4 CLK q3 OUT qb4 VDD VSS VPW_0 VNW_0 apc_sdff
XF5 CLK OUT q5 qb5 VDD VSS VPW_0 VNW_0 apc_sdff
XF6 CLK q5 q6 qb6 VDD VSS VPW_0 VNW_0 apc_sdff
XF7 CLK q6 q7 qb7 VDD VSS VPW_0 VNW_1 apc_sdff
XF8 CLK q7 q8 qb8 VDD VSS VPW_0 VNW_1 apc_sdff
XFB q7 q8 q6 P qb1 q5 VDD VSS d1 VPW_0 VNW_2 apc_fb1415
XMO qb1 q2 VDD VSS MODOUT VPW_0 VNW_2 apc_nor2_1
Rptap1_0 VSS VPW_0 ptap1 A=7.6635p P=70.5u
Rptap1_1 VSS VPW_0 ptap1 A=8.3295p P=77.16u
Rptap1_2 VSS VPW_0 ptap1 A=10.53p P=108.42u
Rptap1_3 VSS VPW_0 ptap1 A=11.196p P=115.08u
Rptap1_4 VSS VPW_0 ptap1 A=8.586p P=82.5u
Rptap1_5 VSS VPW_0 ptap1 A=9.756p P=95.88u
Rntap1_6 VDD VNW_0 ntap1 A=11.034p P=115.14u
Rntap1_7 VDD VNW_0 ntap1 A=11.826p P=123.48u
Rntap1_8 VDD VNW_1 ntap1 A=11.034p P=115.14u
Rntap1_9 VDD VNW_1 ntap1 A=11.826p P=123.48u
Rntap1_10 VDD VNW_2 ntap1 A=2.0835p P=22.02u
Rntap1_11 VDD VNW_2 ntap1 A=4.3875p P=43.8u
* physical cells: 113; in the cell: ptap1 none; ntap1 none
.ENDS
