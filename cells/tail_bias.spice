.subckt tail_bias pgate en_narrow en_wide nbias_narrow nbias_wide vdd vss

* Each line is a copy of the reference diode at twice its current: eight fingers of the
* bias's own pfet mirror into two 5 um units. Fingers of shorter length to save load on
* pgate read 20 to 40 mV low against nbias, so the mirror finger is kept. The lines
* add 16 fingers to pgate, which takes the constant-gm loop's margin from 98 to 90 degrees.

* NARROW LINE
xinv_narrow_n off_narrow en_narrow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xinv_narrow_p off_narrow en_narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xmirror_narrow_1 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ two reference currents
xmirror_narrow_2 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_3 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_4 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_5 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_6 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_7 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_narrow_8 feed_narrow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xswitch_narrow nbias_narrow off_narrow feed_narrow vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdiode_narrow_1 nbias_narrow nbias_narrow vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ two reference units
xdiode_narrow_2 nbias_narrow nbias_narrow vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xhold_narrow nbias_narrow off_narrow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ line on vss while its channel is off

* WIDE LINE
xinv_wide_n off_wide en_wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
xinv_wide_p off_wide en_wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xmirror_wide_1 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ two reference currents
xmirror_wide_2 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_3 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_4 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_5 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_6 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_7 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_wide_8 feed_wide pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xswitch_wide nbias_wide off_wide feed_wide vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdiode_wide_1 nbias_wide nbias_wide vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ two reference units
xdiode_wide_2 nbias_wide nbias_wide vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16
xhold_wide nbias_wide off_wide vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ line on vss while its channel is off

.ends tail_bias
