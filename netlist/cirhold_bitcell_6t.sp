* ==============================================================================
* cirhold_bitcell_6t.sp      plain 6T reference cell for strike figures
* ==============================================================================

.subckt cirhold_bitcell_6t bl blb wl vdd vss

* access devices
xax   bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58  $ same access as the hardened cell
xaxb  blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* cross-coupled inverters
xpu   q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ same core as the hardened cell
xpd   q   qb  vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpub  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpdb  qb  q   vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wire estimate until drawn
cbl   bl  vss 0.5f
cblb  blb vss 0.5f
cwl   wl  vss 0.6f

.ends cirhold_bitcell_6t
