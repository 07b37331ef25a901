`timescale 1ns/10ps
module flop_tb;
	reg clk = 0, d = 0;
	wire q;
	test_flop flop (.Q(q), .CLK(clk), .D(d));
	initial begin
		d = 1;
		#1 clk = 1;
		#1 $display("q = %b", q);
		d = 0;
		#1 clk = 0;
		#1 $display("q = %b", q);
		clk = 1;
		#1 $display("q = %b", q);
	end
endmodule
