* Board trace, one side of the pair, about 10 in of FR-4-class stripline

* Values come from tools/channel/fit_trace.py and hold at 27 C, the default TNOM of ngspice.
* The dielectric branches carry their temperature coefficient on the capacitors, because scaling
* their resistors leaves the loss unchanged wherever G rises in proportion to f.

.subckt channel_trace in out
* delay in lossless lines, loss lumped between them
tnear in 0 x0 0 z0=50 td=0.85n rel=10
xsection1 x0 x1 channel_trace_section
xsection2 x1 x2 channel_trace_section
xsection3 x2 x3 channel_trace_section
tfar x3 0 out 0 z0=50 td=0.85n rel=10
.ends channel_trace

.subckt channel_trace_section a b

* DC resistance
rdc a s1 3.662 tc1=3.9e-3

* skin effect, corners 0.12, 2.1 and 19 GHz
rskin1 s1 s2 3.458 tc1=3.9e-3
lskin1 s1 s2 4.515n
rskin2 s2 s3 8.211 tc1=3.9e-3
lskin2 s2 s3 0.635n
rskin3 s3 b 24.2 tc1=3.9e-3
lskin3 s3 b 0.202n

* dielectric loss, corners 0.39, 4.1 and 26 GHz
rdiel1 b d1 811
cdiel1 d1 0 0.5052p tc1=2.9e-3
rdiel2 b d2 129.6
cdiel2 d2 0 0.297p tc1=2.9e-3
rdiel3 b d3 16.06
cdiel3 d3 0 0.3759p tc1=2.9e-3
.ends channel_trace_section
