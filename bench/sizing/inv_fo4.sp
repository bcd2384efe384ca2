weft unit inverter fanout-of-4 sizing

* Load the typical models at 25 C; run.tcl puts in the kit's folder
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

* Set the unit finger widths in um
.param wn=0.57 wp=1.455

* Define the unit inverter
.subckt unit_inv a y vpwr vgnd
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 l=0.15 w={wn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 l=0.15 w={wp}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Drive the chain
vpwr vpwr 0 1.8
vin in 0 pulse(0 1.8 200p 50p 50p 1n 2.4n)

* Shape the edge for the stage under test
xshape in a vpwr 0 unit_inv

* Stage under test
xdut a y vpwr 0 unit_inv

* Load it with four inverters, each loaded by four more
* The loads are written out one by one because ngspice ignores m on a
* subcircuit instance, which would leave the stage under test at fanout 1.
xload1_0 y b0 vpwr 0 unit_inv
xload1_1 y b1 vpwr 0 unit_inv
xload1_2 y b2 vpwr 0 unit_inv
xload1_3 y b3 vpwr 0 unit_inv
xload2_00 b0 c00 vpwr 0 unit_inv
xload2_01 b0 c01 vpwr 0 unit_inv
xload2_02 b0 c02 vpwr 0 unit_inv
xload2_03 b0 c03 vpwr 0 unit_inv
xload2_10 b1 c10 vpwr 0 unit_inv
xload2_11 b1 c11 vpwr 0 unit_inv
xload2_12 b1 c12 vpwr 0 unit_inv
xload2_13 b1 c13 vpwr 0 unit_inv
xload2_20 b2 c20 vpwr 0 unit_inv
xload2_21 b2 c21 vpwr 0 unit_inv
xload2_22 b2 c22 vpwr 0 unit_inv
xload2_23 b2 c23 vpwr 0 unit_inv
xload2_30 b3 c30 vpwr 0 unit_inv
xload2_31 b3 c31 vpwr 0 unit_inv
xload2_32 b3 c32 vpwr 0 unit_inv
xload2_33 b3 c33 vpwr 0 unit_inv

.control
set num_threads=1

* Sweep P/N at a fixed N plus P width
* The total must equal the template's two diffusion bands together, in um,
* and run.tcl stops when it does not.
let total = 1.82
foreach ratio 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2
  let wn_new = total / (1 + $ratio)
  let wp_new = total - wn_new
  alterparam wn = $&wn_new
  alterparam wp = $&wp_new
  reset
  tran 2p 2.6n 0 2p

  * Measure 50% to 50% at the stage under test
  meas tran tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  meas tran tr trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  let tf_ps = tf * 1e12
  let tr_ps = tr * 1e12
  echo "ratio = $ratio tf_ps = $&tf_ps tr_ps = $&tr_ps"

  * Drop the plot so that a failed measurement leaves no stale value
  destroy all
end
.endc

.end
