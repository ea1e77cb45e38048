// four delay cells and four DOE NOR2 for the placement table's tests

module placement_tiny (CLK, A, Y);

	input CLK, A;
	output Y;

	wire VBN, VBP, clkd_1, clkd_2, clkd_3, clkd_4, a_n, y_1, y_2, y_3;

	lipipe_cdly delay_1 (.CLK(CLK), .VBN(VBN), .VBP(VBP), .CLKD(clkd_1));
	lipipe_cdly delay_2 (.CLK(clkd_1), .VBN(VBN), .VBP(VBP), .CLKD(clkd_2));
	lipipe_cdly delay_3 (.CLK(clkd_2), .VBN(VBN), .VBP(VBP), .CLKD(clkd_3));
	lipipe_cdly delay_4 (.CLK(clkd_3), .VBN(VBN), .VBP(VBP), .CLKD(clkd_4));

	sg13g2_inv_1 inv (.A(A), .Y(a_n));

	lipipe_doenor2_1 nor_1 (.A(a_n), .B(a_n), .CLK(CLK), .CLKD(clkd_1), .Y(y_1));
	lipipe_doenor2_1 nor_2 (.A(y_1), .B(a_n), .CLK(clkd_1), .CLKD(clkd_2), .Y(y_2));
	lipipe_doenor2_1 nor_3 (.A(y_2), .B(a_n), .CLK(clkd_2), .CLKD(clkd_3), .Y(y_3));
	lipipe_doenor2_1 nor_4 (.A(y_3), .B(a_n), .CLK(clkd_3), .CLKD(clkd_4), .Y(Y));

endmodule
