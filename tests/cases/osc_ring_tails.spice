* a ring-like subcircuit with two tail groups for the osc bench's tail parser
.subckt ring vdd vss ibias o1p o1n
xq1a o1n o3n e1s vss npn13G2 Nx=2
xq1tf e1s nt e1tf vss npn13G2 Nx=10   ; signal tail, fixed units
xq1t4 e1s nt4 e1t4 vss npn13G2 Nx=8
xq1xf e1x nx e1yf vss npn13G2 Nx=1    ; cross-coupled tail
xq2tf e2s nt e2tf vss npn13G2 Nx=10
xr1tf e1tf vss vss rppd w=4u l=3.31u
.ends ring
.subckt other a b
xq1t9 a b c 0 npn13G2 Nx=1
.ends other
