`timescale 1ns/10ps
`celldefine
module test_flop (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	reg Q;
	wire delayed_D, delayed_CLK;

	always @(posedge delayed_CLK) Q <= delayed_D;

	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
`endcelldefine
