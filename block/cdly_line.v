// ten lipipe_cdly in series on one lipipe_bias

module cdly_line (CLK, CLKD);

	input CLK;
	output CLKD;

	wire VBN, VBP;
	wire clkd_1, clkd_2, clkd_3, clkd_4, clkd_5, clkd_6, clkd_7, clkd_8, clkd_9;

	lipipe_bias bias (.VBN(VBN), .VBP(VBP));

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
