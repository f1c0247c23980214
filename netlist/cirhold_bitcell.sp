* ==============================================================================
* cirhold_bitcell.sp      14-transistor SEU-hardened bit cell
* ==============================================================================
*
* Each storage node is split into an access copy (q, qb) and a twin (qc, qbc)
* joined by an always-on transmission gate. The eight drivers form a ring in
* which every node takes its pull-up and pull-down gates from two different
* nodes of the other side, so one struck node cannot turn both drivers of any
* other node against it.
*
* The links are long on purpose. A strike on an access copy drags its twin
* through the same link as a write does, so the link sets the drag time that
* a strike must outlast and a write must exceed.

.subckt cirhold_bitcell bl blb wl vdd vss

* access devices
xax   bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.40  $ read current 15 uA at ss cold
xaxb  blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.0825 pd=1.68 ps=1.40

* core drivers
xpu   q   qbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.35 for hot leakage
xpd   q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1.5x access, read stability
xpub  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb  qb  qc  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* restoring pair on the twins
xru   qc  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.70 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weaker than core pull-up, lets a write drag the twin
xrd   qc  qbc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stronger than the series link
xrub  qbc qc  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.70 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdb  qbc q   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* split links, gates at the rails
xln   q   vdd qc  vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.00 ad=0.1260 as=0.1260 pd=1.98 ps=1.98  $ long and wide: channel charge sets the drag time
xlp   q   vss qc  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8.00 ad=0.1260 as=0.1260 pd=1.98 ps=1.98  $ passes the high that the NMOS link cannot
xlnb  qb  vdd qbc vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.00 ad=0.1260 as=0.1260 pd=1.98 ps=1.98
xlpb  qb  vss qbc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8.00 ad=0.1260 as=0.1260 pd=1.98 ps=1.98

* wire estimate until drawn
cbl   bl  vss 0.5f
cblb  blb vss 0.5f
cwl   wl  vss 0.6f

.ends cirhold_bitcell
