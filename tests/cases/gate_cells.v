`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : test_inv_1
//*****************************************************************

module test_inv_1 (Y, A);

	output Y;
	input A;

	// Function
	not (Y, A);

	// Timing
	specify
		ifnone (posedge A => (Y : A)) = (0.0,0.0);
		(A => Y) = 0;
	endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : test_dfrbpq_1
//*****************************************************************

module test_dfrbpq_1 (Q, CLK, D, RESET_B);

	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	// Function
	wire int_fwire_IQ, int_fwire_r, xcr_0;

	not (int_fwire_r, delayed_RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);

	// Timing
	specify
		(negedge RESET_B => (Q :1'b0)) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
