// rasinel_cml2cmos_1: CML pair INP, INN to a CMOS output; Y follows INP while the pair is complementary
`timescale 1ns/1ps
module rasinel_cml2cmos_1 (Y, INP, INN, NBIAS);

	output Y;
	input INP, INN, NBIAS;

	assign Y = INP;

endmodule
