// edge_watch: keeps the time step fine while a cmos input is near vlogic/2
// an adc_bridge fires at the first time point past its threshold, so a slow edge
// crossing between coarse steps would move the digital edge by up to a whole step

`include "constants.vams"
`include "disciplines.vams"

module edge_watch(vlogic, vss, in);
  inout vlogic, vss, in;
  electrical vlogic, vss, in;

  parameter real window = 0.1 from (0:inf);
  parameter real tfine = 0.25e-12 from (0:inf);

  analog begin
    I(in, vss) <+ 0;
    if (abs(V(in, vss) - V(vlogic, vss)/2) < window)
      $bound_step(tfine);
  end
endmodule
