* ----------------------------------------------------------------------------
* clkbuf.sp: clock buffer into the ADC sampling switch
* ----------------------------------------------------------------------------

.subckt clkbuf cko clk_out vdd vss

* ---------------------------------------------------------------- tapered pair
Npin    mid     cko  vdd  vdd  pmos_rvt  l=20n nfin=8     $ the mid edge sets the output edge (18 ps on 4 fins at ss, doubled wires)
Nnin    mid     cko  vss  vss  nmos_rvt  l=20n nfin=8     $ fan-out of one on the trim's 8-fin output
Npout   clk_out mid  vdd  vdd  pmos_rvt  l=20n nfin=16    $ drives the 16-fin switch and its wire
Nnout   clk_out mid  vss  vss  nmos_rvt  l=20n nfin=16

* ---------------------------------------------------------------- wire loads
Cwmid   mid     vss  {1f*wire*cfac}
Cwout   clk_out vss  {1f*wire*cfac}

.ends clkbuf
