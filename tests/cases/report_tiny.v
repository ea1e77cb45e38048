// four delay cells in series, one for each orientation, for the pin access report's tests

module report_tiny (CLK, VBN, VBP, CLKD);

	input CLK, VBN, VBP;
	output CLKD;

	wire clkd_1, clkd_2, clkd_3;

	lipipe_cdly delay_1 (.CLK(CLK), .VBN(VBN), .VBP(VBP), .CLKD(clkd_1));
	lipipe_cdly delay_2 (.CLK(clkd_1), .VBN(VBN), .VBP(VBP), .CLKD(clkd_2));
	lipipe_cdly delay_3 (.CLK(clkd_2), .VBN(VBN), .VBP(VBP), .CLKD(clkd_3));
	lipipe_cdly delay_4 (.CLK(clkd_3), .VBN(VBN), .VBP(VBP), .CLKD(CLKD));

endmodule
