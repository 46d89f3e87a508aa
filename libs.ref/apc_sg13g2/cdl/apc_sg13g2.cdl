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
* Cell Name: apc_sdff  (topology sdff)
* Written by apportion-cells from topologies/sdff.yaml and
* cells/apc_sdff.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_sdff CLK D Q QB VDD VSS
*.PININFO CLK:I D:I Q:O QB:O VDD:B VSS:B
MNCK CLKB CLK VSS sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPCK CLKB CLK VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNDI DB D VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPDI DB D VDD well sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNMD MB D MX sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNMDB M DB MX sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNMC MX CLKB VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPMK M MB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MPMKB MB M VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNMK M MB MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMKB MB M MK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNMF MK CLK VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSD SB M SX sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNSDB S MB SX sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNSC SX CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MPSK S SB VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MPSKB SB S VDD well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNSK S SB SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSKB SB S SK sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNSF SK CLKB VSS sub! sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNQ Q SB VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPQ Q SB VDD well sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNQB QB S VSS sub! sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPQB QB S VDD well sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=8.7435p P=80.1u
RNTAP VDD well ntap1 A=8.9955p P=83.46u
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
MNF B1 MODOUT y1 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MNP y1 P x1 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN2C x1 CLK VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD well sg13_lv_pmos w=1.305u l=0.13u ng=1 m=1
MN3B QB1 B1 z1 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN3C z1 CLK VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MPO OUT QB1 VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNO OUT QB1 VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MP4C n4 CLK VDD well sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MP4O A2 OUT n4 well sg13_lv_pmos w=0.625u l=0.13u ng=1 m=1
MP4M A2 MODIN n4 well sg13_lv_pmos w=0.24u l=0.13u ng=1 m=1
MN4O A2 OUT m4 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4M m4 MODIN VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5C B2 CLK VDD well sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MN5A B2 A2 x2 sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN5C x2 CLK VSS sub! sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN6B QB2 B2 z2 sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN6C z2 CLK VSS sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD well sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS sub! sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=9.8235p P=89.7u
RNTAP VDD well ntap1 A=10.0755p P=93.06u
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
MP2C B1 CLK VDD well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN2A B1 A1 x1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNF B1 MODOUT y1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MNP y1 P x1 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN2C x1 CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP3B QB1 B1 VDD well sg13_lv_pmos w=1.63u l=0.13u ng=1 m=1
MN3B QB1 B1 z1 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN3C z1 CLK VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPO OUT QB1 VDD well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNO OUT QB1 VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4C n4 CLK VDD well sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
MP4O A2 OUT n4 well sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MP4M A2 MODIN n4 well sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN4O A2 OUT m4 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN4M m4 MODIN VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP5C B2 CLK VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN5A B2 A2 x2 sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN5C x2 CLK VSS sub! sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP6B QB2 B2 VDD well sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6B QB2 B2 z2 sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN6C z2 CLK VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPG MODOUT QB2 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNG MODOUT QB2 VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=9.8235p P=89.7u
RNTAP VDD well ntap1 A=10.0755p P=93.06u
.ENDS

************************************************************************
* Cell Name: apc_tspc_dff  (topology tspc_dff)
* Written by apportion-cells from topologies/tspc_dff.yaml and
* cells/apc_tspc_dff.yaml -- the circuit, not the layout.
************************************************************************
.SUBCKT apc_tspc_dff CLK D Q QB VDD VSS
*.PININFO CLK:I D:I Q:O QB:O VDD:B VSS:B
MP1 n1 D VDD well sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
MP2 A CLK n1 well sg13_lv_pmos w=1.36u l=0.13u ng=1 m=1
MN1 A D VSS sub! sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MP3 B CLK VDD well sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1
MN2 B A n2 sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MN3 n2 CLK VSS sub! sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP4 QB B VDD well sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MN4 QB B n3 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN5 n3 CLK VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN6 Q QB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP6 Q QB VDD well sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=5.0715p P=47.46u
RNTAP VDD well ntap1 A=5.3235p P=50.82u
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
MN4 QB B n3 sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN5 n3 CLK VSS sub! sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
MN6 Q QB VSS sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP6 Q QB VDD well sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
RPTAP VSS sub! ptap1 A=4.6395p P=43.62u
RNTAP VDD well ntap1 A=4.8915p P=46.98u
.ENDS
