// ten lipipe_cdly in series on one lipipe_bias, with a DOE NOR4 and NOR2 on two of them

module cdly_line (CLK, A, CLKD, Y);

	input CLK, A;
	output CLKD, Y;

	wire VBN, VBP;
	wire clkd_1, clkd_2, clkd_3, clkd_4, clkd_5, clkd_6, clkd_7, clkd_8, clkd_9;
	wire low, y_1;

	lipipe_bias bias (.VBN(VBN), .VBP(VBP));
	sg13g2_tielo tie (.L_LO(low));

	// Each gate takes CLK from the line and CLKD from the delay cell that CLK feeds.
	lipipe_doenor4_1 doe_1 (.A(A), .B(low), .C(low), .D(low), .CLK(CLK), .CLKD(clkd_1), .Y(y_1));
	lipipe_doenor2_1 doe_2 (.A(y_1), .B(low), .CLK(clkd_5), .CLKD(clkd_6), .Y(Y));

	lipipe_cdly delay_1 (.CLK(CLK), .VBN(VBN), .VBP(VBP), .CLKD(clkd_1));
	lipipe_cdly delay_2 (.CLK(clkd_1), .VBN(VBN), .VBP(VBP), .CLKD(clkd_2));
	lipipe_cdly delay_3 (.CLK(clkd_2), .VBN(VBN), .VBP(VBP), .CLKD(clkd_3));
	lipipe_cdly delay_4 (.CLK(clkd_3), .VBN(VBN), .VBP(VBP), .CLKD(clkd_4));
	lipipe_cdly delay_5 (.CLK(clkd_4), .VBN(VBN), .VBP(VBP), .CLKD(clkd_5));
	lipipe_cdly delay_6 (.CLK(clkd_5), .VBN(VBN), .VBP(VBP), .CLKD(clkd_6));
	lipipe_cdly delay_7 (.CLK(clkd_6), .VBN(VBN), .VBP(VBP), .CLKD(clkd_7));
	lipipe_cdly delay_8 (.CLK(clkd_7), .VBN(VBN), .VBP(VBP), .CLKD(clkd_8));
	lipipe_cdly delay_9 (.CLK(clkd_8), .VBN(VBN), .VBP(VBP), .CLKD(clkd_9));
	lipipe_cdly delay_10 (.CLK(clkd_9), .VBN(VBN), .VBP(VBP), .CLKD(CLKD));

endmodule
