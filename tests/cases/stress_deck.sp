* two-level deck for the netlist and stress tests
.subckt cell a b g vdd vss
xm1 a g mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm2 mid g b vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xm3 mid g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
.subckt pair p q g vdd vss
xleft p q g vdd vss cell
xright q 0 g vdd vss cell
.ends pair
xtop in out gate vdd 0 pair
.control
tran 1n 10n
.endc
.end
