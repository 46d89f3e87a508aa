// apc_sg13g2 Verilog models: written by apportion-cells
// (apportion/views/verilog.py) from topologies/*.yaml -- do not edit.
// Functional models with zero-delay specify paths; no supply ports (as in
// the kit's sg13g2_stdcell.v).

// type: buffer
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_buf_1
//   cell_description : buffer, drive 1
//*****************************************************************

module apc_buf_1 (Y, A);

	output Y;
	input A;

	// Function

	buf (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: buffer
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_buf_1_tapless
//   cell_description : buffer, drive 1
//*****************************************************************

module apc_buf_1_tapless (Y, A);

	output Y;
	input A;

	// Function

	buf (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: buffer
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_buf_2
//   cell_description : buffer, drive 2
//*****************************************************************

module apc_buf_2 (Y, A);

	output Y;
	input A;

	// Function

	buf (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: buffer
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_buf_4
//   cell_description : buffer, drive 4
//*****************************************************************

module apc_buf_4 (Y, A);

	output Y;
	input A;

	// Function

	buf (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: fill
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_fill_1
//   cell_description : fill, drive 1
//*****************************************************************

module apc_fill_1 ();


	// Timing

	specify
	endspecify

endmodule
`endcelldefine

// type: fill
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_fill_2
//   cell_description : fill, drive 1
//*****************************************************************

module apc_fill_2 ();


	// Timing

	specify
	endspecify

endmodule
`endcelldefine

// type: inverter
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_inv_1
//   cell_description : inverter, drive 1
//*****************************************************************

module apc_inv_1 (Y, A);

	output Y;
	input A;

	// Function

	not (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: inverter
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_inv_1_tapless
//   cell_description : inverter, drive 1
//*****************************************************************

module apc_inv_1_tapless (Y, A);

	output Y;
	input A;

	// Function

	not (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: inverter
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_inv_2
//   cell_description : inverter, drive 2
//*****************************************************************

module apc_inv_2 (Y, A);

	output Y;
	input A;

	// Function

	not (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: inverter
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_inv_4
//   cell_description : inverter, drive 4
//*****************************************************************

module apc_inv_4 (Y, A);

	output Y;
	input A;

	// Function

	not (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: tap
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tap
//   cell_description : tap, drive 1
//*****************************************************************

module apc_tap ();


	// Timing

	specify
	endspecify

endmodule
`endcelldefine

// type: tiehi
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tiehi
//   cell_description : tiehi, drive 1
//*****************************************************************

module apc_tiehi (HI);

	output HI;

	// Function

	buf (HI, 1'b1);

	// Timing

	specify
	endspecify

endmodule
`endcelldefine

// type: tielo
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tielo
//   cell_description : tielo, drive 1
//*****************************************************************

module apc_tielo (LO);

	output LO;

	// Function

	buf (LO, 1'b0);

	// Timing

	specify
	endspecify

endmodule
`endcelldefine

