quillane rl bench: differential return loss at the pads, 10 MHz to 8 GHz
.include ../spice/ctle.spice

.param vdd=1.2 vcc=2.5
.param code=15

* supplies and reference
vsupply_cc vcc 0 {vcc}
vsupply_dd vdd 0 {vdd}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator

* differential port, 50 ohm per side, AC-coupled as on the board
vport_p port_p 0 dc 0 ac 1
vport_n port_n 0 dc 0 ac -1
rport_p port_p couple_p 50
rport_n port_n couple_n 50
ccouple_p couple_p probe_p 100n
ccouple_n couple_n probe_n 100n
vprobe_p probe_p pad_p 0
vprobe_n probe_n pad_n 0

xtermination pad_p pad_n vcc 0 input_termination

* CTLE and its load
vboost0 boost0 0 {vdd*(code-2*floor(code/2))}
vboost1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vboost2 boost2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vboost3 boost3 0 {vdd*floor(code/8)}
xctle pad_p pad_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd 0 bias_tail ctle
* About 80 fF per side stands in for the slicer bank input at the CTLE output.
cslicer_p out_p 0 80f
cslicer_n out_n 0 80f

* operating point start
* The bias lines carry gates only, and at the slow and fast corners the solver can settle on a
* false solution with bias_tail near -1e17 V, so the bias nodes get a start near their level.
.nodeset v(bias_tail)=1.1 v(iref)=1.1 v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6

.control
set return_loss = 1000
set codes_measured = 0
foreach c 0 15
  alterparam code=$c
  reset
  op
  if abs(v(bias_tail) - 1.1) > 0.3
    echo "rl: bias_tail at $&v(bias_tail) V, a false operating point"
    continue
  end
  ac dec 20 10meg 8g

  * reflection of the differential wave against 100 ohm
  let vdiff = v(pad_p) - v(pad_n)
  let idiff = (i(vprobe_p) - i(vprobe_n)) / 2
  let reflection = (vdiff - 100 * idiff) / (vdiff + 100 * idiff)
  let loss = -db(reflection)
  let least = vecmin(loss)

  * A figure above 100 dB, infinite or not a number means the probe saw no reflection at
  * all, which no pad gives, so that code is not counted and no figure is printed.
  if least < 100
    let codes_measured = $codes_measured + 1
    set codes_measured = "$&codes_measured"
    if least < $return_loss
      set return_loss = "$&least"
    end
  end
end
if $codes_measured = 2
  echo "return_loss_db = $return_loss"
else
  echo "rl: only $codes_measured of 2 codes gave a return loss"
end
.endc

.end
