Lane status
===========

The lane does not yet run with every block on transistors at once, because the whole
transistor deck finds no operating point (``lane-operating-point.rst``). Each block has been
on transistors in a closed lane at typical, in one of two runs (schematic, hand runs of
``benches/lane/lane.py``):

=====================  ===============================  =================================
                       ``build/lane/fct_run3``          ``build/lane/fcc_run``
=====================  ===============================  =================================
On transistors         input_termination, ctle_stage,   input_termination, ctle_stage,
                       clock_buffer, slicer_bank,       clock_buffer, slicer_bank,
                       divider_rank1..3,                bias_generator, cml_to_cmos,
                       demux_rank1..3, error_decimator, clock_driver, tspc_flop,
                       bias_generator                   tspc_divider
Stand-ins              cml_to_cmos, clock_driver,       divider_rank1..3, demux_rank1..3,
                       tspc_flop, tspc_divider          error_decimator
Settings               boost 13, threshold 41,          boost 13, threshold 32,
                       clock phase 5 ps                 clock phase 20 ps
errors                 0                                0
bits_compared          248                              232
errors_tspc            0                                0
eye_height_mv          437                              441
eye_width_ui           0.84                             0.84
pad_mean_mv            1.8                              1.9
CPU time               436 s                            272 s
=====================  ===============================  =================================

Neither run's energy figure is the lane's, since each leaves out the power of its stand-ins.
On stand-ins alone the lane gives 0 errors in 232 bits (``build/lane/standins_all``).
