// ring_bhv: behavioural injected three-stage cml ring (stand-in for circuits/ring.spice)
// ports as the ring: vdd vlogic vss ibias vctrl band0..band4 inj_p inj_n o1p o1n o2p o2n o3p o3n
// injection on stage 1; o1 feeds the sampler, o2 the output buffer, o3 the divider
//
// injection follows Gardner, Phaselock Techniques, ch. 5: a first-order loop with a
// sinusoidal detector, d(theta)/dt = dw - K sin(theta). Here, with p(t) the pulse window
// (0 to 1) and Kp its gain normalised to the pulse's duty,
//   d(theta)/dt = w - Kp p(t) sin(theta - theta0)
// One pulse T_out/2 wide per n output cycles gives a mean gain K = Kp (2/pi)/(2 n), so
// Kp = pi n h w makes each reference cycle correct at most delta_max = 2 pi n h, h = K/w0.
// theta0 = 0: a locked ring has o1 rising through zero at the pulse centre.

`include "constants.vams"
`include "disciplines.vams"

module ring_bhv(vdd, vlogic, vss, ibias, vctrl, band0, band1, band2, band3, band4,
                inj_p, inj_n, o1p, o1n, o2p, o2n, o3p, o3n);
  inout vdd, vlogic, vss, ibias, vctrl, band0, band1, band2, band3, band4;
  inout inj_p, inj_n, o1p, o1n, o2p, o2n, o3p, o3n;
  electrical vdd, vlogic, vss, ibias, vctrl, band0, band1, band2, band3, band4;
  electrical inj_p, inj_n, o1p, o1n, o2p, o2n, o3p, o3n;
  electrical phi;

  // tuning law
  parameter real fmin = 1.8e9 from (0:inf);
  parameter real fmax = 4.3e9 from (0:inf);
  parameter real kv = 0.09;
  parameter real vmid = 1.1;

  // injection
  parameter real h = 0.006 from [0:1);
  parameter integer n = 16 from [1:inf);
  parameter real vpulse = 0.03 from (0:inf);

  // output stage and bias input
  parameter real itail = 1e-3 from (0:inf);
  parameter real rload = 300 from (0:inf);
  parameter real sharpness = 3 from (0:inf);
  parameter real rbias = 8e3 from (0:inf);

  // phase bookkeeping; fine steps through o3's rising crossing, where the divider's
  // adc_bridge fires at the first time point past the threshold
  parameter real fc = 3.2e9 from (0:inf);
  parameter real tedge = 0.5e-12 from (0:inf);

  real code, f0, w, wc, theta, p, kp, drive1, drive2, drive3;

  analog begin
    code = (V(band0, vss) > V(vlogic, vss)/2 ? 1 : 0) + (V(band1, vss) > V(vlogic, vss)/2 ? 2 : 0)
         + (V(band2, vss) > V(vlogic, vss)/2 ? 4 : 0) + (V(band3, vss) > V(vlogic, vss)/2 ? 8 : 0)
         + (V(band4, vss) > V(vlogic, vss)/2 ? 16 : 0);

    // f = f0(band) (1 + kv (vctrl - vmid)), f0 geometric over 32 bands
    f0 = fmin*pow(fmax/fmin, code/31.0);
    w = 2*`M_PI*f0*(1 + kv*(V(vctrl, vss) - vmid));

    // theta = wc t + phi: node phi holds only the excess over a ramp at fc, so it stays
    // small and the simulator's relative tolerance on it stays tight
    wc = 2*`M_PI*fc;
    theta = wc*$abstime + V(phi);

    // pulse window and injection gain
    p = 0.5*(1 + tanh(V(inj_p, inj_n)/vpulse));
    kp = `M_PI*n*h*w;

    // phase integrator: the 1 pF node's current is the excess phase rate; the operating
    // point has no ddt, so phi is pinned to zero there
    I(phi) <+ 1e-12*ddt(V(phi));
    if ($abstime > 0)
      I(phi) <+ -1e-12*(w - wc - kp*p*sin(theta));
    else
      I(phi) <+ 1e-12*V(phi);

    // three phases, 120 deg apart, as smooth cml
    drive1 = tanh(sharpness*sin(theta));
    drive2 = tanh(sharpness*sin(theta + 2*`M_PI/3));
    drive3 = tanh(sharpness*sin(theta + 4*`M_PI/3));
    if (abs(drive3) < 0.3 && cos(theta + 4*`M_PI/3) > 0)
      $bound_step(tedge);

    I(vdd, o1p) <+ V(vdd, o1p)/rload;
    I(vdd, o1n) <+ V(vdd, o1n)/rload;
    I(vdd, o2p) <+ V(vdd, o2p)/rload;
    I(vdd, o2n) <+ V(vdd, o2n)/rload;
    I(vdd, o3p) <+ V(vdd, o3p)/rload;
    I(vdd, o3n) <+ V(vdd, o3n)/rload;
    I(o1p, vss) <+ 0.5*itail*(1 - drive1);
    I(o1n, vss) <+ 0.5*itail*(1 + drive1);
    I(o2p, vss) <+ 0.5*itail*(1 - drive2);
    I(o2n, vss) <+ 0.5*itail*(1 + drive2);
    I(o3p, vss) <+ 0.5*itail*(1 - drive3);
    I(o3n, vss) <+ 0.5*itail*(1 + drive3);

    I(ibias, vss) <+ V(ibias, vss)/rbias;
  end
endmodule
