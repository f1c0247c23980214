* ==============================================================================
* cirhold_bitcell.sp      14-transistor SEU-hardened bit cell
* ==============================================================================
*
* Each storage node is split into an access copy (q, qb) and a twin (qc, qbc)
* joined by an always-on transmission gate. The eight drivers form a ring in
* which every node takes its pull-up and pull-down gates from two different
* nodes of the other side, so a struck node never turns both drivers of
* another node against it.
*
* A strike on an access copy drags its twin through the same links as a write
* does, so the links and the charge on the twins set a race. The link channels
* carry most of each node's capacitance, which sets the drag time that a strike
* must outlast, and the drivers are wide so that the charge a strike removes is
* put back within the recovery time.

.subckt cirhold_bitcell bl blb wl vdd vss

* access devices
xax    bl  wl  q   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58  $ shortest write pulse 2.0 ns, at fs_hot
xaxb   blb wl  qb  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* core drivers
xpu    q   qbc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ restores 100 fC in 1.4 ns at ss
xpd    q   qb  vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ as wide as the pull-up it fights
xpub   qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpdb   qb  qc  vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* restoring pair on the twins
xru    qc  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ weaker than the core pull-up, so a write drags the twin
xrd    qc  qbc vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ stronger than the series link
xrub   qbc qc  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrdb   qbc q   vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* split links, gates at the rails
xln    q   vdd qc  vss sky130_fd_pr__nfet_01v8 w=2.4  l=3.5  ad=0.6960 as=0.6960 pd=5.38 ps=5.38  $ long channel, drag time against a strike, 145 fC at ss_cold
xlp    q   vss qc  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=2.4  ad=0.8700 as=0.8700 pd=6.58 ps=6.58  $ passes the high that the NMOS link cannot, 2.6 ns write at fs_hot
xlnb   qb  vdd qbc vss sky130_fd_pr__nfet_01v8 w=2.4  l=3.5  ad=0.6960 as=0.6960 pd=5.38 ps=5.38
xlpb   qb  vss qbc vdd sky130_fd_pr__pfet_01v8 w=3.0  l=2.4  ad=0.8700 as=0.8700 pd=6.58 ps=6.58

* wire estimate until drawn
cbl   bl  vss 0.5f
cblb  blb vss 0.5f
cwl   wl  vss 0.6f

.ends cirhold_bitcell
