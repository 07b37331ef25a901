module test_open (Y, A);
	output Y;
	input A;
	wire delayed_A;
	buf (Y, delayed_A);
	specify
		(A => Y) = (0.0,0.0);
endmodule
