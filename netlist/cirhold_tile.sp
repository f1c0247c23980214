* ==============================================================================
* cirhold_tile.sp      two rows by four columns of bit cells
* ==============================================================================

.subckt cirhold_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd vss

* row 0
xc00 bl0 blb0 wl0 vdd vss cirhold_bitcell
xc01 bl1 blb1 wl0 vdd vss cirhold_bitcell
xc02 bl2 blb2 wl0 vdd vss cirhold_bitcell
xc03 bl3 blb3 wl0 vdd vss cirhold_bitcell

* row 1
xc10 bl0 blb0 wl1 vdd vss cirhold_bitcell
xc11 bl1 blb1 wl1 vdd vss cirhold_bitcell
xc12 bl2 blb2 wl1 vdd vss cirhold_bitcell
xc13 bl3 blb3 wl1 vdd vss cirhold_bitcell

.ends cirhold_tile
