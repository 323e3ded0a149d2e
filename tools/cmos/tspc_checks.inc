* Control lines for the tspc bench, included inside its .control block after the transient.
* The deck sets start_time, words, expected (the PRBS7 bits sent, earliest first) and
* hold_nodes, and holds clock_pin_cap_value as a .csparam.

* levels
let half = mean(v(vdd)) / 2
let compared = 4 * words

* 250 MHz edges after start_time
let edge_times = vector(words + 1)
let edge = 1
while edge <= words + 1
  meas tran edge_time when v(clk250)=$&half rise=$&edge td=$&start_time
  let edge_times[edge - 1] = edge_time
  let edge = edge + 1
end

* outputs just before the next 250 MHz edge
* Each word is read at the following edge's crossing, before any output can move.
let samples = vector(compared)
let word = 0
while word < words
  let sample_time = edge_times[word + 1]
  let position = 4 * word
  foreach output q0 q1 q2 q3
    meas tran level find v($output) at=$&sample_time
    if level > half
      let samples[position] = 1
    else
      let samples[position] = 0
    end
    let position = position + 1
  end
  let word = word + 1
end

* bit errors at the best alignment
* Only the start of the word in the PRBS7 sequence is searched. Bit order within the word is
* fixed, q0 earliest, so a swapped output fails at every alignment.
let errors = compared + 1
let first_bit = -1
let offset = 0
while offset + compared <= length(expected)
  let last = offset + compared - 1
  let window = expected[$&offset,$&last]
  let count = floor(mean(abs(samples - window)) * compared + 0.5)
  if count < errors
    let errors = count
    let first_bit = offset
  end
  let offset = offset + 1
end
let bits_compared = compared

* output delay after the 250 MHz edge
let q_delay_min_ps = 1e6
let q_delay_max_ps = -1e6
let q_transitions = 0
let word = 0
while word < words - 1
  let edge_time = edge_times[word + 1]
  let position = 4 * word
  foreach output q0 q1 q2 q3
    if samples[position] <> samples[position + 4]
      meas tran q_change when v($output)=$&half cross=1 td=$&edge_time
      let q_delay = (q_change - edge_time) * 1e12
      let q_delay_min_ps = min(q_delay_min_ps, q_delay)
      let q_delay_max_ps = max(q_delay_max_ps, q_delay)
      let q_transitions = q_transitions + 1
    end
    let position = position + 1
  end
  let word = word + 1
end

* data converter delay, eight rising and eight falling inputs
let converter_delay_min_ps = 1e6
let converter_delay_max_ps = -1e6
let data_difference = v(data_in_p) - v(data_in_n)
let transition = 1
while transition <= 8
  meas tran input_rise when data_difference=0 rise=$&transition td=$&start_time
  meas tran output_rise when v(data_out)=$&half rise=1 td=$&input_rise
  meas tran input_fall when data_difference=0 fall=$&transition td=$&start_time
  meas tran output_fall when v(data_out)=$&half fall=1 td=$&input_fall
  let rise_delay = (output_rise - input_rise) * 1e12
  let fall_delay = (output_fall - input_fall) * 1e12
  let converter_delay_min_ps = min(converter_delay_min_ps, min(rise_delay, fall_delay))
  let converter_delay_max_ps = max(converter_delay_max_ps, max(rise_delay, fall_delay))
  let transition = transition + 1
end

* 1 GHz clock path
let clock_difference = v(clock_in_p) - v(clock_in_n)
meas tran clock_input_rise when clock_difference=0 rise=1 td=$&start_time
meas tran clock_input_fall when clock_difference=0 fall=1 td=$&clock_input_rise
meas tran clk1_rise when v(clk1)=$&half rise=1 td=$&clock_input_rise
meas tran clk1_fall when v(clk1)=$&half fall=1 td=$&clock_input_fall
meas tran clk1_next_rise when v(clk1)=$&half rise=1 td=$&clk1_fall
meas tran clk1_high_end when v(clk1)=$&half fall=1 td=$&clk1_rise
meas tran converter_rise when v(clock_cmos)=$&half rise=1 td=$&clock_input_rise
meas tran converter_high_end when v(clock_cmos)=$&half fall=1 td=$&converter_rise
meas tran converter_next_rise when v(clock_cmos)=$&half rise=1 td=$&converter_high_end
let clock1_delay_ps = (clk1_rise - clock_input_rise) * 1e12
let clock1_fall_delay_ps = (clk1_fall - clock_input_fall) * 1e12
let clock1_duty_pct = 100 * (clk1_high_end - clk1_rise) / (clk1_next_rise - clk1_rise)
let converter_clock_duty_pct = 100 * (converter_high_end - converter_rise) / (converter_next_rise - converter_rise)

* clock edge rates, 10 to 90 percent
let low_level = 0.2 * half
let high_level = 1.8 * half
meas tran clk1_low_rise when v(clk1)=$&low_level rise=1 td=$&clock_input_rise
meas tran clk1_high_rise when v(clk1)=$&high_level rise=1 td=$&clock_input_rise
meas tran clk1_high_fall when v(clk1)=$&high_level fall=1 td=$&clock_input_fall
meas tran clk1_low_fall when v(clk1)=$&low_level fall=1 td=$&clock_input_fall
let clk1_rise_time_ps = (clk1_high_rise - clk1_low_rise) * 1e12
let clk1_fall_time_ps = (clk1_low_fall - clk1_high_fall) * 1e12

* 250 MHz clock after the 1 GHz clock
* The divider counts on the rising clk1 edge, and its delay is taken to be under 1 ns.
let first_edge = edge_times[0]
let search_from = first_edge - 1n
meas tran previous_rise when v(clk1)=$&half rise=1 td=$&search_from
let divider_delay_ps = (first_edge - previous_rise) * 1e12

let before_edge = first_edge - 0.5n
let after_edge = first_edge + 1n
meas tran clk250_low_rise when v(clk250)=$&low_level rise=1 td=$&before_edge
meas tran clk250_high_rise when v(clk250)=$&high_level rise=1 td=$&before_edge
meas tran clk250_high_fall when v(clk250)=$&high_level fall=1 td=$&after_edge
meas tran clk250_low_fall when v(clk250)=$&low_level fall=1 td=$&after_edge
let clk250_rise_time_ps = (clk250_high_rise - clk250_low_rise) * 1e12
let clk250_fall_time_ps = (clk250_low_fall - clk250_high_fall) * 1e12

* edge times
meas tran cml_clock_edge when clock_difference=0 rise=1 td=$&search_from
let cml_clock_edge_ns = cml_clock_edge * 1e9
let clk1_edge_ns = previous_rise * 1e9
let clk250_edge_ns = first_edge * 1e9

* supply power over whole words
let window_start = edge_times[0]
let window_end = edge_times[words]
meas tran demux_current avg i(vsupply_demux) from=$&window_start to=$&window_end
meas tran flop_current avg i(vsupply_flop) from=$&window_start to=$&window_end
meas tran demux_supply avg v(vdd_demux) from=$&window_start to=$&window_end
meas tran flop_supply avg v(vdd_flop) from=$&window_start to=$&window_end
let power_demux_uw = -demux_current * demux_supply * 1e6
let power_flop_uw = -flop_current * flop_supply * 1e6
meas tran converter_current avg i(vsupply_converter) from=$&window_start to=$&window_end
meas tran driver1_current avg i(vsupply_driver1) from=$&window_start to=$&window_end
meas tran driver250_current avg i(vsupply_driver250) from=$&window_start to=$&window_end
let power_converter_uw = -converter_current * demux_supply * 1e6
let power_driver1_uw = -driver1_current * demux_supply * 1e6
let power_driver250_uw = -driver250_current * demux_supply * 1e6

* capture margin at the shift stage's converter-fed d inputs
set wr_vecnames
set wr_singlescale
wrdata capture_waves.txt v(clk1) v(data_out) v(stream_out)
shell python3 $ROOT/tools/cmos/capture_margin.py capture_waves.txt --start $&window_start --stop $&window_end --level $&half

* levels held while reset stands and the clocks are still
* A node counts by its distance from the nearer rail just before the release.
meas tran release_time when v(reset)=$&half fall=1
let hold_time = release_time - 0.2n
let hold_level_worst_mv = 0
foreach node $hold_nodes
  meas tran hold_level find v($node) at=$&hold_time
  let hold_distance = min(hold_level, 2 * half - hold_level)
  let hold_level_worst_mv = max(hold_level_worst_mv, hold_distance * 1000)
end

* release phase and clock pin charge
let supply = 2 * half
let pin_cap = clock_pin_cap_value
wrdata clock_waves.txt v(reset) v(clk1) v(clk250) i(vpin_flop) i(vpin_shift) i(vpin_load) i(vpin_divider)
shell python3 $ROOT/tools/cmos/clock_checks.py clock_waves.txt --start $&window_start --stop $&window_end --level $&half --supply $&supply --pin-cap $&pin_cap

* figures
print errors bits_compared first_bit
print converter_delay_min_ps converter_delay_max_ps converter_clock_duty_pct
print clock1_delay_ps clock1_fall_delay_ps clock1_duty_pct
print clk1_rise_time_ps clk1_fall_time_ps clk250_rise_time_ps clk250_fall_time_ps
print divider_delay_ps
print cml_clock_edge_ns clk1_edge_ns clk250_edge_ns
print power_demux_uw power_flop_uw power_converter_uw power_driver1_uw power_driver250_uw
print hold_level_worst_mv
if q_transitions > 0
  print q_delay_min_ps q_delay_max_ps q_transitions
else
  echo "tspc checks: no output changed in the compared words, so q_delay is not measured"
end
