// rasinel_sccerrb_1: rising-edge D flip-flop, active-low asynchronous reset
`timescale 1ns/1ps
module rasinel_sccerrb_1 (Q, Q_N, CLK, D, RESET_B);

	output Q, Q_N;
	input CLK, D, RESET_B;
	reg state;

	always @(posedge CLK or negedge RESET_B) begin
		if (!RESET_B)
			state <= 1'b0;
		else
			state <= D;
	end

	assign Q = state;
	assign Q_N = ~state;

endmodule
