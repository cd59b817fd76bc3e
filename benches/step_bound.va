// Time step bound for the transistor benches
//
// A bench that starts from a supply ramp has nothing that oscillates until the tail turns on, so
// the .tran line's maximum step is set for the bias settling, and this device bounds every step
// from tfrom on, where the oscillator needs its fixed step. It carries no current. The Makefile
// compiles it with openvaf into build/osdi, and the sign-off loads it in every run.
`include "disciplines.vams"

module step_bound(p);
  inout p;
  electrical p;
  parameter real tfrom = 0 from [0:inf);   // time from which steps are bounded, in s
  parameter real step = 2e-12 from (0:inf); // largest step from tfrom on, in s

  analog begin
    if ($abstime >= tfrom)
      $bound_step(step);
    I(p) <+ 0;
  end
endmodule
