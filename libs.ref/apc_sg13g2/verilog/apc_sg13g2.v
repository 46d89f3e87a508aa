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

// type: div_1415
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_div1415
//   cell_description : div_1415, drive 1
//*****************************************************************

module apc_div1415 (OUT, MODOUT, CLK, P);

	output OUT, MODOUT;
	input CLK, P;

	// Function

	reg notifier;
	wire delayed_CLK, delayed_P;
	reg q1, q2, q3, q4, q5, q6, q7, q8;
	always @(posedge delayed_CLK) begin
	  q1 <= !((q7 & q8 & (q6 | delayed_P)) | (!q1 & q5));
	  q2 <= q1;
	  q3 <= q2;
	  q4 <= q3;
	  q5 <= q4;
	  q6 <= q5;
	  q7 <= q6;
	  q8 <= q7;
	end
	always @(notifier) begin
	  q1 <= 1'bx;
	  q2 <= 1'bx;
	  q3 <= 1'bx;
	  q4 <= 1'bx;
	  q5 <= 1'bx;
	  q6 <= 1'bx;
	  q7 <= 1'bx;
	  q8 <= 1'bx;
	end
	buf (OUT, q4);
	and (MODOUT, q1, nq2);
	not (nq2, q2);

	// Timing

	specify
		(posedge CLK => (OUT : CLK)) = (0.0,0.0);
		(posedge CLK => (MODOUT : CLK)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// type: fb1415
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_fb1415
//   cell_description : fb1415, drive 1
//*****************************************************************

module apc_fb1415 (Y, A, B, C, D, E, F);

	output Y;
	input A, B, C, D, E, F;

	// Function

	assign Y = ~((A&B&(C|D))|(E&F));

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
		(posedge B => (Y : B)) = (0.0,0.0);
		(negedge B => (Y : B)) = (0.0,0.0);
		(posedge C => (Y : C)) = (0.0,0.0);
		(negedge C => (Y : C)) = (0.0,0.0);
		(posedge D => (Y : D)) = (0.0,0.0);
		(negedge D => (Y : D)) = (0.0,0.0);
		(posedge E => (Y : E)) = (0.0,0.0);
		(negedge E => (Y : E)) = (0.0,0.0);
		(posedge F => (Y : F)) = (0.0,0.0);
		(negedge F => (Y : F)) = (0.0,0.0);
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

// type: nor2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_nor2_1
//   cell_description : nor2, drive 1
//*****************************************************************

module apc_nor2_1 (Y, A, B);

	output Y;
	input A, B;

	// Function

	assign Y = ~(A|B);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
		(posedge B => (Y : B)) = (0.0,0.0);
		(negedge B => (Y : B)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

// type: sdff
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_sdff
//   cell_description : sdff, drive 1
//*****************************************************************

module apc_sdff (Q, QB, CLK, D);

	output Q, QB;
	input CLK, D;

	// Function

	reg notifier;
	wire delayed_D, delayed_CLK;
	reg q;
	always @(posedge delayed_CLK) q <= delayed_D;
	always @(notifier) q <= 1'bx;
	buf (Q, q);
	not (QB, q);

	// Timing

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		(posedge CLK => (QB : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// type: static_23
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_static23
//   cell_description : static_23, drive 1
//*****************************************************************

module apc_static23 (OUT, MODOUT, CLK, P, MODIN);

	output OUT, MODOUT;
	input CLK, P, MODIN;

	// Function

	reg notifier;
	wire delayed_CLK, delayed_P, delayed_MODIN;
	reg qb1, qb2, modout, modout_n;
	always @(posedge delayed_CLK) begin
	  qb1 <= !qb1 | (qb1 & !qb2 & delayed_P & delayed_MODIN);
	  qb2 <= qb1 & !qb2;
	  modout <= qb1 & !qb2 & delayed_MODIN;
	end
	always @(negedge delayed_CLK) modout_n <= modout;
	always @(notifier) begin
	  qb1 <= 1'bx;
	  qb2 <= 1'bx;
	  modout <= 1'bx;
	  modout_n <= 1'bx;
	end
	not (OUT, qb1);
	buf (MODOUT, modout_n);

	// Timing

	specify
		(posedge CLK => (OUT : CLK)) = (0.0,0.0);
		(negedge CLK => (MODOUT : MODIN)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, posedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$setuphold (posedge CLK, negedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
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

// type: tspc_23
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tspc23
//   cell_description : tspc_23, drive 1
//*****************************************************************

module apc_tspc23 (OUT, MODOUT, CLK, P, MODIN);

	output OUT, MODOUT;
	input CLK, P, MODIN;

	// Function

	reg notifier;
	wire delayed_CLK, delayed_P, delayed_MODIN;
	reg qb1, qb2;
	always @(posedge delayed_CLK) begin
	  qb1 <= !qb1 | (!qb2 & delayed_P);
	  qb2 <= qb1 | !delayed_MODIN;
	end
	always @(notifier) begin
	  qb1 <= 1'bx;
	  qb2 <= 1'bx;
	end
	not (OUT, qb1);
	not (MODOUT, qb2);

	// Timing

	specify
		(posedge CLK => (OUT : CLK)) = (0.0,0.0);
		(posedge CLK => (MODOUT : MODIN)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, posedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$setuphold (posedge CLK, negedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// type: tspc_23
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tspc23_fs
//   cell_description : tspc_23, drive 1
//*****************************************************************

module apc_tspc23_fs (OUT, MODOUT, CLK, P, MODIN);

	output OUT, MODOUT;
	input CLK, P, MODIN;

	// Function

	reg notifier;
	wire delayed_CLK, delayed_P, delayed_MODIN;
	reg qb1, qb2;
	always @(posedge delayed_CLK) begin
	  qb1 <= !qb1 | (!qb2 & delayed_P);
	  qb2 <= qb1 | !delayed_MODIN;
	end
	always @(notifier) begin
	  qb1 <= 1'bx;
	  qb2 <= 1'bx;
	end
	not (OUT, qb1);
	not (MODOUT, qb2);

	// Timing

	specify
		(posedge CLK => (OUT : CLK)) = (0.0,0.0);
		(posedge CLK => (MODOUT : MODIN)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, posedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$setuphold (posedge CLK, negedge MODIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_MODIN);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// type: tspc_dff
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tspc_dff
//   cell_description : tspc_dff, drive 1
//*****************************************************************

module apc_tspc_dff (Q, QB, CLK, D);

	output Q, QB;
	input CLK, D;

	// Function

	reg notifier;
	wire delayed_D, delayed_CLK;
	reg q;
	always @(posedge delayed_CLK) q <= delayed_D;
	always @(notifier) q <= 1'bx;
	buf (Q, q);
	not (QB, q);

	// Timing

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		(posedge CLK => (QB : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

// type: tspc_div2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : apc_tspc_div2
//   cell_description : tspc_div2, drive 1
//*****************************************************************

module apc_tspc_div2 (Q, CLK);

	output Q;
	input CLK;

	// Function

	reg notifier;
	reg q;
	always @(posedge CLK) q <= !q;
	always @(notifier) q <= 1'bx;
	buf (Q, q);

	// Timing

	specify
		(posedge CLK => (Q : CLK)) = (0.0,0.0);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine

