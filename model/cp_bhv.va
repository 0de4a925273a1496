// cp_bhv: behavioural charge pump (stand-in for circuits/cp.spice)
// ports as the pump: vdd vlogic vss ibias up dn en icp0..icp4 preset0 preset1 vctrl
// Icp = imin (imax/imin)^(code/31); preset 1, 2, 3 holds vctrl at vmid - step, vmid, vmid + step
// through rpreset; the pump's current falls off within about vsat of the compliance ends

`include "constants.vams"
`include "disciplines.vams"

module cp_bhv(vdd, vlogic, vss, ibias, up, dn, en, icp0, icp1, icp2, icp3, icp4,
              preset0, preset1, vctrl);
  inout vdd, vlogic, vss, ibias, up, dn, en, icp0, icp1, icp2, icp3, icp4;
  inout preset0, preset1, vctrl;
  electrical vdd, vlogic, vss, ibias, up, dn, en, icp0, icp1, icp2, icp3, icp4;
  electrical preset0, preset1, vctrl;

  parameter real imin = 20e-6 from (0:inf);
  parameter real imax = 110e-6 from (0:inf);
  parameter real vmid = 1.1;
  parameter real vstep = 0.25;
  parameter real rpreset = 1e3 from (0:inf);
  parameter real vlow = 0.3;
  parameter real vhigh = 2.0;
  parameter real vsat = 0.05 from (0:inf);
  parameter real vsharp = 0.02 from (0:inf);
  parameter real mismatch = 0;
  parameter real rbias = 8e3 from (0:inf);

  real half, code, icp, pick, preset, vpreset, s_up, s_dn, s_en, room_up, room_dn;

  analog begin
    half = V(vlogic, vss)/2;
    code = (V(icp0, vss) > half ? 1 : 0) + (V(icp1, vss) > half ? 2 : 0)
         + (V(icp2, vss) > half ? 4 : 0) + (V(icp3, vss) > half ? 8 : 0)
         + (V(icp4, vss) > half ? 16 : 0);
    icp = imin*pow(imax/imin, code/31.0);

    // smooth logic levels of the pump switches
    s_up = 0.5*(1 + tanh((V(up, vss) - half)/vsharp));
    s_dn = 0.5*(1 + tanh((V(dn, vss) - half)/vsharp));
    s_en = 0.5*(1 + tanh((V(en, vss) - half)/vsharp));

    // compliance
    room_up = 0.5*(1 + tanh((vhigh - V(vctrl, vss))/vsat));
    room_dn = 0.5*(1 + tanh((V(vctrl, vss) - vlow)/vsat));

    // up sources into vctrl, dn sinks from it
    I(vctrl, vss) <+ s_en*icp*(s_dn*room_dn - (1 + mismatch)*s_up*room_up);

    // preset ladder
    preset = (V(preset0, vss) > half ? 1 : 0) + (V(preset1, vss) > half ? 2 : 0);
    pick = preset > 0.5 ? 1 : 0;
    vpreset = vmid + (preset - 2)*vstep;
    I(vctrl, vss) <+ pick*(V(vctrl, vss) - vpreset)/rpreset;

    I(ibias, vss) <+ V(ibias, vss)/rbias;
  end
endmodule
