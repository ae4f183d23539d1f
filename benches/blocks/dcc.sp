dcc: duty cycle at the spine input for input duty din at fclk

.param tper={1/fclk}
.param tedge=60p
.param tstop={400n + 24*tper}
.csparam tper={tper}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vblock vdd vdd_dcc 0
xbias vbn vbp vdd 0 bias

* clock through a source resistor and two inverters, standing in for the ring tap buffer
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {din*tper - tedge} {tper})
rsrc src in0 200
xi1p in1 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n in1 in0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p clk_in in1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n clk_in in1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut clk_in out vbn vbp vdd_dcc 0 dcc
cspine out 0 500f

* integrator and sense start at mid-supply
.ic v(xdut.vc)=0.9 v(xdut.vs)={vdd/2}

.options method=trap
.tran 5p {tstop} 0 {tper/80}

.control
set num_threads=1
run
wrdata /tmp/work_dcc/cl.txt v(xdut.vc) v(xdut.vs) v(out)
.endc
.end
