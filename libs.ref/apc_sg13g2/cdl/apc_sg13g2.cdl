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
RPTAP VSS sub! ptap1 A=2.4795p P=24.42u
RNTAP VDD well ntap1 A=2.7315p P=27.78u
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
RPTAP VSS sub! ptap1 A=2.9115p P=28.26u
RNTAP VDD well ntap1 A=3.1635p P=31.62u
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
RPTAP VSS sub! ptap1 A=4.2075p P=39.78u
RNTAP VDD well ntap1 A=4.4595p P=43.14u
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
RPTAP VSS sub! ptap1 A=1.6155p P=16.74u
RNTAP VDD well ntap1 A=1.8675p P=20.1u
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
RPTAP VSS sub! ptap1 A=2.0475p P=20.58u
RNTAP VDD well ntap1 A=2.2995p P=23.94u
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
RPTAP VSS sub! ptap1 A=2.9115p P=28.26u
RNTAP VDD well ntap1 A=3.1635p P=31.62u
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
RPTAP VSS sub! ptap1 A=1.6155p P=16.74u
RNTAP VDD well ntap1 A=1.8675p P=20.1u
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
RPTAP VSS sub! ptap1 A=1.6155p P=16.74u
RNTAP VDD well ntap1 A=1.8675p P=20.1u
.ENDS
