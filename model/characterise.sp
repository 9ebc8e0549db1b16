Bodvane block characterisation at 20 mA
* Included by model/model_bench.py after the corner's header and the cells.
.include {root}/cells/bodvane_core.sp
.include {root}/benches/board.inc

* REGULATOR
vsupply supply 0 dc {{vdd}} ac 0
vref refsrc 0 {{vref}}
vrange rangesrc 0 {range}
xboard supply vin vin vout refsrc rangesrc fb fb vx vx bodvane_open_board
iload vout 0 {load}

* PORT HOLDS
* A hundred farads to a source of zero volts holds a port still at every frequency of interest without
* moving the operating point. Its current is the block's short-circuit current into the port,
* and an AC volt on its source drives the port.
.param hold_vin=1e-20 hold_g=1e-20 hold_vout=1e-20 hold_vx=1e-20 hold_eao=1e-20 hold_fb=1e-20
cvin vin hvin {{hold_vin}}
vvin hvin 0 dc 0 ac 0
cg xboard.xdut.g hg {{hold_g}}
vg hg 0 dc 0 ac 0
cvout vout hvout {{hold_vout}}
vvout hvout 0 dc 0 ac 0
cvx vx hvx {{hold_vx}}
vvx hvx 0 dc 0 ac 0
ceao xboard.xdut.eao heao {{hold_eao}}
veao heao 0 dc 0 ac 0
cfb fb hfb {{hold_fb}}
vfb hfb 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
save all
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
{devices}
wrdata op.txt v(vin) v(vout) v(xboard.xdut.g) v(vx) v(xboard.xdut.eao) v(fb) v(xboard.ib)
destroy all

{runs}
quit 0
.endc
.end
