* clock_buffer: 8 GHz input termination and two-stage CML clock buffer

.subckt clock_buffer in_p in_n clk_p clk_n vcc vss bias_tail

* 50 ohm per side to centre
xterm_p in_p centre vss rppd w=4u l=0.5u
xterm_n in_n centre vss rppd w=4u l=0.5u

* centre at vcc - 0.5 V
* 5 kohm from vcc with one bias unit, bypassed to vcc so the input follows the supply
xcentre_load vcc centre vss rppd w=1u l=19.2u
xcentre_sink centre bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcentre_bypass vcc centre cap_cmim w=20u l=20u

* input stage
* The loads hang 0.15 V below vcc so that the output pair's bases never reach vcc, which
* keeps its Vce above 0.6 V at the slow corner.
xpre_p pre_n in_p pre_tail vss npn13G2 Nx=1
xpre_n pre_p in_n pre_tail vss npn13G2 Nx=1
* 1.5 mA for 300 mV on 200 ohm, 327 GHz for Nx=1 (ft_npn13G2_nx1_25c.csv)
xpre_load_p pre_top pre_p vss rppd w=2u l=1.28u
xpre_load_n pre_top pre_n vss rppd w=2u l=1.28u
* 100 ohm carries the whole 1.5 mA tail
xpre_shift vcc pre_top vss rppd w=4u l=1.28u
xpre_sink pre_tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=15 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output stage
* Nx=2 at 4 mA runs each emitter unit at 2 mA, 341 GHz, just under the 2.5 mA peak
* (ft_npn13G2_nx1_25c.csv). 75 ohm gives 300 mV into two follower pairs and 120 um of wire.
xout_p clk_n pre_p out_tail vss npn13G2 Nx=2
xout_n clk_p pre_n out_tail vss npn13G2 Nx=2
xout_load_p vcc clk_p vss rppd w=4u l=0.9u
xout_load_n vcc clk_n vss rppd w=4u l=0.9u
xout_sink out_tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=40 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends clock_buffer
