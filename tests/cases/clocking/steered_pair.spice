* steered pair for the emitter_base parser

.subckt steered_pair out_p out_n in_p in_n steer vcc vss
xload_p vcc out_p vss rppd w=1u l=2u
xload_n vcc out_n vss rppd w=1u l=2u $ 520 ohm
xpair out_p out_n in_p in_n tail vss steered_pair_core
XSTEER out_n steer
+ tail vss npn13G2v Nx=1 ; continued line
xsink tail vcc vss vss sg13_hv_nmos w=1u l=1u
.ends steered_pair

.subckt steered_pair_core c_p c_n b_p b_n tail vss
xleft c_n b_p tail vss npn13G2 Nx=1
xright c_p b_n tail vss npn13G2 Nx=1
.ends steered_pair_core
