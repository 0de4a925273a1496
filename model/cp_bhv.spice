* cp_bhv: behavioural charge pump, the law in cp_bhv.va (compiled to cp_bhv.osdi)
* ports as circuits/cp.spice; drives the kit filter on vctrl
.subckt cp_bhv vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl
+ mismatch=0
n1 vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl pump_law
.model pump_law cp_bhv mismatch={mismatch}
.ends cp_bhv
