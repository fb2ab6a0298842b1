* breakpoint record run: one inverter on the data of sharp_edges
* ==============================================================================
* breakpoint.sp    ngspice step failure without the macro
* ==============================================================================

* The data source of sharp_edges.sp drives one inverter and a resistor load,
* with no block of the macro. With the step left to the print step of 2 ps,
* ngspice 45 stops at a data breakpoint with "timestep too small", as it does
* on the whole macro. sharp_edges.sp runs with a 3 ps step limit instead.

vdd   vdd   0 {vdd}
vdata data  0 pwl(0 -1 0.4n -1 0.475n 1 0.8n 1 0.875n -1 1.6n -1 1.675n 1 2.4n 1 2.475n -1) r=0
bgate gate  0 v = {vdd}*(0.5 + 0.5*v(data))
rload out   0 10k

xn    out   gate 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp    out   gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save out
tran 2p 30n
let swing_v = vecmax(v(out)) - vecmin(v(out))
print swing_v
.endc

.end
