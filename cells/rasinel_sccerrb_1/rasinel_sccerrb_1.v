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

	// specify block made by python3 scripts/specify_from_liberty.py lib/rasinel_typ_1p20V_25C.lib cells/rasinel_sccerrb_1/rasinel_sccerrb_1.v
	specify
		(posedge CLK => (Q +: D)) = (0.4817, 0.4505);
		(negedge RESET_B => (Q +: 1'b0)) = (0.3840, 0.3840);
		(posedge CLK => (Q_N -: D)) = (0.4067, 0.4901);
		(negedge RESET_B => (Q_N -: 1'b0)) = (0.3380, 0.3380);
		$setuphold(posedge CLK, D, 0.0470, 0.4900);
		$recrem(posedge RESET_B, posedge CLK, -0.0510, 0.1780);
		$width(posedge CLK, 0.5853);
		$width(negedge CLK, 0.5853);
	endspecify

endmodule
