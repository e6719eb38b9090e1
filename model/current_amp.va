`include "constants.vams"
`include "disciplines.vams"

module current_amp_model(x, ref, out1, out2, out3, out4);
	inout x, ref, out1, out2, out3, out4;
	electrical x, ref, out1, out2, out3, out4;
	electrical lag1, lag2, lag3, lag4;
	branch (x, ref) sense;

	// x node
	parameter real rin = 1e3 from (0:inf);
	parameter real lin = 0 from [0:inf);

	// a fit to the largest copy's harmonics in transistor runs at 2, 5 and 20 uA, not a device law
	parameter real a2 = 0;
	parameter real a3 = 0;
	parameter real urange = 20e-6 from (0:inf);

	// outputs, gain 0 where unused
	parameter real gain1 = 0;
	parameter real gain2 = 0;
	parameter real gain3 = 0;
	parameter real gain4 = 0;
	parameter real fu1 = 100e6 from (0:inf);
	parameter real fu2 = 100e6 from (0:inf);
	parameter real fu3 = 100e6 from (0:inf);
	parameter real fu4 = 100e6 from (0:inf);
	parameter real go1 = 0 from [0:inf);
	parameter real go2 = 0 from [0:inf);
	parameter real go3 = 0 from [0:inf);
	parameter real go4 = 0 from [0:inf);
	parameter real co1 = 0 from [0:inf);
	parameter real co2 = 0 from [0:inf);
	parameter real co3 = 0 from [0:inf);
	parameter real co4 = 0 from [0:inf);

	real u, bounded, drive;

	analog begin
		// x held at ref by the loop
		V(sense) <+ rin * I(sense) + lin * ddt(I(sense));
		u = I(sense);

		// class-ab law
		// the terms see u bounded at the fitted range, so the law cannot fold back and give the
		// operating point a second root; below the range it is the fitted polynomial to third order
		bounded = urange * tanh(u / urange);
		drive = u + a2 * bounded * bounded + a3 * bounded * bounded * bounded;

		// one pole a copy at the loop's unity-gain frequency
		// the states are rin times a current, so that they sit at millivolts and meet the voltage tolerance
		I(lag1) <+ (V(lag1) + ddt(V(lag1)) / (2 * `M_PI * fu1)) / rin - drive;
		I(lag2) <+ (V(lag2) + ddt(V(lag2)) / (2 * `M_PI * fu2)) / rin - drive;
		I(lag3) <+ (V(lag3) + ddt(V(lag3)) / (2 * `M_PI * fu3)) / rin - drive;
		I(lag4) <+ (V(lag4) + ddt(V(lag4)) / (2 * `M_PI * fu4)) / rin - drive;

		// copies into their nodes
		I(out1, ref) <+ go1 * V(out1, ref) + co1 * ddt(V(out1, ref)) - gain1 * V(lag1) / rin;
		I(out2, ref) <+ go2 * V(out2, ref) + co2 * ddt(V(out2, ref)) - gain2 * V(lag2) / rin;
		I(out3, ref) <+ go3 * V(out3, ref) + co3 * ddt(V(out3, ref)) - gain3 * V(lag3) / rin;
		I(out4, ref) <+ go4 * V(out4, ref) + co4 * ddt(V(out4, ref)) - gain4 * V(lag4) / rin;
	end
endmodule
