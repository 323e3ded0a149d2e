quillane ctle bench: peaking per boost code, Vce and switch overdrive
.include ../spice/ctle.spice

.param vdd=1.2 vcc=2.5
.param code=15

* supplies and reference
vsupply_cc vcc 0 {vcc}
vsupply_dd vdd 0 {vdd}
iref vcc iref 100u
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator

* differential port and termination
* The port floats at 50 ohm per side, as the AC-coupled channel does, so the pads take their
* common mode from the termination's own centre tap.
vdrive drive_p drive_n dc 0 ac 1
rsource_p drive_p pad_p 50
rsource_n drive_n pad_n 50
xtermination pad_p pad_n vcc 0 input_termination

* boost code at vdd levels
vboost0 boost0 0 {vdd*(code-2*floor(code/2))}
vboost1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vboost2 boost2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vboost3 boost3 0 {vdd*floor(code/8)}

xctle pad_p pad_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd 0 bias_tail ctle

* slicer bank load
* The clock stands still at its CML levels, so the odd master tracks and the even master holds.
vclock_p clock_source_p 0 {vcc}
vclock_n clock_source_n 0 {vcc-0.3}
rclock_p clock_source_p clk_p 50
rclock_n clock_source_n clk_n 50
vthreshold threshold 0 0
xslicer out_p out_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n
+ threshold threshold threshold threshold threshold threshold vcc vdd 0 bias_tail slicer_bank

* operating point start
* The bias lines carry gates only, and at the slow and fast corners the solver can settle on a
* false solution with bias_tail near -1e17 V, so the bias nodes get a start near their level.
.nodeset v(bias_tail)=1.1 v(iref)=1.1 v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6
* The pads and the centre tap hang on 3 kohm with the port floating. Without a start there the
* solver falls back to true gmin stepping at every code, which costs seven times the CPU.
.nodeset v(pad_p)={vcc-0.5} v(pad_n)={vcc-0.5} v(xtermination.vtcm)={vcc-0.5}

.control
set vce_high = 0
set vce_low = 10
set false_start = 0
set short_sweep = 0
set overdrive_low = 10
let peaking = vector(16)

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset

  * peaking at 8 GHz over 1 MHz
  * A fresh operating point can still land on a false solution at the fast corner, which shows
  * as a gain far outside +-60 dB, so the point is solved again up to twice. A code that stays
  * outside is marked with 1000 dB, so that no peaking figure is printed.
  ac dec 20 1meg 10g
  let gain = db((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
  meas ac gain_low find gain at=1meg
  meas ac gain_8g find gain at=8g
  if abs(gain_low) > 60
    op
    ac dec 20 1meg 10g
    let gain = db((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
    meas ac gain_low find gain at=1meg
    meas ac gain_8g find gain at=8g
  end
  if abs(gain_low) > 60
    op
    ac dec 20 1meg 10g
    let gain = db((v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n)))
    meas ac gain_low find gain at=1meg
    meas ac gain_8g find gain at=8g
  end
  let rise = gain_8g - gain_low
  let pad_swing = mag(v(pad_p) - v(pad_n))
  let pad_share = pad_swing[0]
  set pad_share = "$&pad_share"
  if abs(gain_low) > 60
    let rise = 1000
  end
  set rise = "$&rise"
  set gain_low = "$&gain_low"
  if $c = 0
    set dc_gain_bottom = $gain_low
  end
  if $c = 15
    set dc_gain_top = $gain_low
  end

  * switch overdrive, every switch on at code 0
  if $c = 0
    op
    if abs(v(bias_tail) - 1.1) > 0.3
      set false_start = 1
    end
    let overdrive = @n.xctle.xstage1.xswitch0.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage1.xswitch1.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage1.xswitch2.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage1.xswitch3.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage2.xswitch0.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage2.xswitch1.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage2.xswitch2.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
    let overdrive = @n.xctle.xstage2.xswitch3.nsg13_hv_nmos[vgt]
    if overdrive < $overdrive_low
      set overdrive_low = "$&overdrive"
    end
  end

  * Vce over the largest input, 600 mVppd differential at the pads
  * The port's share that reaches the pads is read at 1 MHz, so each sweep ends at 300 mV
  * differential whatever the termination is at this corner. Both sweeps start from zero,
  * because one sweep from -300 mV falls back to true gmin stepping at the fast corner, at
  * twice the CPU. The stop lies just past the last point, so that rounding can't drop it.
  let drive_limit = 0.3 / $pad_share
  set drive_limit = "$&drive_limit"
  foreach limit $drive_limit -$drive_limit
    let drive_step = $limit / 3
    let drive_stop = $limit * 1.001
    dc vdrive 0 $&drive_stop $&drive_step
    if vecmax(abs(v(pad_p) - v(pad_n))) < 0.299
      set short_sweep = 1
    end
    let vce1p = v(xctle.xstage1.collector_n) - v(xctle.xstage1.emit_p)
    let vce1n = v(xctle.xstage1.collector_p) - v(xctle.xstage1.emit_n)
    let vce2p = v(xctle.xstage2.collector_n) - v(xctle.xstage2.emit_p)
    let vce2n = v(xctle.xstage2.collector_p) - v(xctle.xstage2.emit_n)
    if vecmax(abs(v(bias_tail) - 1.1)) > 0.3
      set false_start = 1
    end
    foreach name vce1p vce1n vce2p vce2n
      let top = vecmax($name)
      let bottom = vecmin($name)
      if top > $vce_high
        set vce_high = "$&top"
      end
      if bottom < $vce_low
        set vce_low = "$&bottom"
      end
    end
  end

  setplot const
  let peaking[$c] = $rise
end

* every code must give a finite peaking before any figure is printed
let index = 0
let valid = 0
while index < 16
  if abs(peaking[index]) < 60
    let valid = valid + 1
  end
  let index = index + 1
end

if valid = 16
  let peaking_top = peaking[15]
  let peaking_bottom = peaking[0]
  echo "peaking_top_db = $&peaking_top"
  echo "peaking_bottom_db = $&peaking_bottom"
  shell rm -f peaking.txt
  let index = 0
  while index < 16
    let value = peaking[index]
    echo "peaking_code$&index = $&value"
    echo "peaking_code$&index = $&value" >> peaking.txt
    let index = index + 1
  end
  shell python3 $ROOT/tools/frontend/peaking.py peaking.txt
else
  echo "ctle: only $&valid of 16 codes gave a peaking"
end
if $false_start = 0
  if $short_sweep = 0
    echo "vce_max_v = $vce_high"
    echo "vce_min_v = $vce_low"
  else
    echo "ctle: a DC sweep fell short of 300 mV differential at the pads, so Vce is not printed"
  end
  echo "switch_overdrive_min_v = $overdrive_low"
else
  echo "ctle: bias_tail left 0.8 to 1.4 V, so Vce and overdrive are not printed"
end
echo "dc_gain_top_db = $dc_gain_top"
echo "dc_gain_bottom_db = $dc_gain_bottom"
.endc

.end
