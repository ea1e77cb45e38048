// every lipipe row cell in all four orientations, beside kit cells and each other, and the line of ten delay cells

module pin_access (CLK, A, CLKD, Y);

	input CLK, A;
	output CLKD, Y;

	// line, placed by the flow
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

	// unflipped row of the placement table, cells in R0 and MY
	// Gate k takes CLK and CLKD around delay cell k, except the last, which takes them around delay_u6.
	wire vbn_u1, vbp_u1, vbn_u2, vbp_u2;
	wire clk_u, clkd_u1, clkd_u2, clkd_u3, clkd_u4, clkd_u5, clkd_u6;
	wire low_u, a_u, y_u1, y_u2, y_u3, y_u4, x_u1, x_u2;

	sg13g2_buf_1 buf_u (.A(CLK), .X(clk_u));
	sg13g2_inv_1 inv_u (.A(A), .Y(a_u));
	sg13g2_tielo tie_u (.L_LO(low_u));

	lipipe_bias bias_u1 (.VBN(vbn_u1), .VBP(vbp_u1));
	lipipe_bias bias_u2 (.VBN(vbn_u2), .VBP(vbp_u2));

	lipipe_cdly delay_u1 (.CLK(clk_u), .VBN(vbn_u1), .VBP(vbp_u1), .CLKD(clkd_u1));
	lipipe_cdly delay_u2 (.CLK(clkd_u1), .VBN(vbn_u1), .VBP(vbp_u1), .CLKD(clkd_u2));
	lipipe_cdly delay_u3 (.CLK(clkd_u2), .VBN(vbn_u1), .VBP(vbp_u1), .CLKD(clkd_u3));
	lipipe_cdly delay_u4 (.CLK(clkd_u3), .VBN(vbn_u1), .VBP(vbp_u1), .CLKD(clkd_u4));
	lipipe_cdly delay_u5 (.CLK(clkd_u4), .VBN(vbn_u2), .VBP(vbp_u2), .CLKD(clkd_u5));
	lipipe_cdly delay_u6 (.CLK(clkd_u5), .VBN(vbn_u2), .VBP(vbp_u2), .CLKD(clkd_u6));

	lipipe_doenor4_1 doe_u1 (.A(a_u), .B(low_u), .C(low_u), .D(low_u), .CLK(clk_u), .CLKD(clkd_u1), .Y(y_u1));
	lipipe_doenor2_1 doe_u2 (.A(y_u1), .B(low_u), .CLK(clkd_u1), .CLKD(clkd_u2), .Y(y_u2));
	lipipe_doenor2_1 doe_u3 (.A(y_u2), .B(low_u), .CLK(clkd_u2), .CLKD(clkd_u3), .Y(y_u3));
	lipipe_doenor4_1 doe_u4 (.A(y_u3), .B(x_u2), .C(low_u), .D(low_u), .CLK(clkd_u5), .CLKD(clkd_u6), .Y(y_u4));

	// two Domino OR4 in series on the row's clock, the second one feeding the last NOR4
	lipipe_domor4_1 domino_u1 (.A(a_u), .B(low_u), .C(low_u), .D(low_u), .CLK(clk_u), .X(x_u1));
	lipipe_domor4_1 domino_u2 (.A(x_u1), .B(low_u), .C(low_u), .D(low_u), .CLK(clk_u), .X(x_u2));

	// flipped row of the placement table, cells in MX and R180, driven from the unflipped row
	wire vbn_f1, vbp_f1, vbn_f2, vbp_f2;
	wire clk_f, clkd_f1, clkd_f2, clkd_f3, clkd_f4, clkd_f5, clkd_f6;
	wire low_f, a_f, y_f1, y_f2, y_f3, x_f1, x_f2;

	sg13g2_buf_1 buf_f (.A(clkd_u6), .X(clk_f));
	sg13g2_inv_1 inv_f (.A(y_u4), .Y(a_f));
	sg13g2_tielo tie_f (.L_LO(low_f));

	lipipe_bias bias_f1 (.VBN(vbn_f1), .VBP(vbp_f1));
	lipipe_bias bias_f2 (.VBN(vbn_f2), .VBP(vbp_f2));

	lipipe_cdly delay_f1 (.CLK(clk_f), .VBN(vbn_f1), .VBP(vbp_f1), .CLKD(clkd_f1));
	lipipe_cdly delay_f2 (.CLK(clkd_f1), .VBN(vbn_f1), .VBP(vbp_f1), .CLKD(clkd_f2));
	lipipe_cdly delay_f3 (.CLK(clkd_f2), .VBN(vbn_f1), .VBP(vbp_f1), .CLKD(clkd_f3));
	lipipe_cdly delay_f4 (.CLK(clkd_f3), .VBN(vbn_f1), .VBP(vbp_f1), .CLKD(clkd_f4));
	lipipe_cdly delay_f5 (.CLK(clkd_f4), .VBN(vbn_f2), .VBP(vbp_f2), .CLKD(clkd_f5));
	lipipe_cdly delay_f6 (.CLK(clkd_f5), .VBN(vbn_f2), .VBP(vbp_f2), .CLKD(clkd_f6));

	lipipe_doenor4_1 doe_f1 (.A(a_f), .B(low_f), .C(low_f), .D(low_f), .CLK(clk_f), .CLKD(clkd_f1), .Y(y_f1));
	lipipe_doenor2_1 doe_f2 (.A(y_f1), .B(low_f), .CLK(clkd_f1), .CLKD(clkd_f2), .Y(y_f2));
	lipipe_doenor2_1 doe_f3 (.A(y_f2), .B(low_f), .CLK(clkd_f2), .CLKD(clkd_f3), .Y(y_f3));
	lipipe_doenor4_1 doe_f4 (.A(y_f3), .B(x_f2), .C(low_f), .D(low_f), .CLK(clkd_f5), .CLKD(clkd_f6), .Y(Y));

	lipipe_domor4_1 domino_f1 (.A(a_f), .B(low_f), .C(low_f), .D(low_f), .CLK(clk_f), .X(x_f1));
	lipipe_domor4_1 domino_f2 (.A(x_f1), .B(low_f), .C(low_f), .D(low_f), .CLK(clk_f), .X(x_f2));

endmodule
