// rasinel_cmlbias: replica bias of the CML tails, an analog level with no logic
`timescale 1ns/1ps
module rasinel_cmlbias (NBIAS);

	output NBIAS;

endmodule
