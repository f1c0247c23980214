* ==============================================================================
* cirhold_bitcell_6t.sp      plain 6T reference cell for strike figures
* ==============================================================================

.subckt cirhold_bitcell_6t bl blb wl vdd vss

* access devices
xax   bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.40  $ same access as the hardened cell
xaxb  blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.40

* cross-coupled inverters
xpu   q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same core as the hardened cell
xpd   q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpub  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb  qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimate until drawn
cbl   bl  vss 0.5f
cblb  blb vss 0.5f
cwl   wl  vss 0.6f

.ends cirhold_bitcell_6t
