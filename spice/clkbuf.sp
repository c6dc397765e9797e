* ----------------------------------------------------------------------------
* clkbuf.sp: clock buffer into the ADC sampling switch
* ----------------------------------------------------------------------------

.subckt clkbuf cko clk_out vdd vss

* ---------------------------------------------------------------- tapered pair
Npin    mid     cko  vdd  vdd  pmos_rvt  l=20n nfin=4     $ light load on the trim output
Nnin    mid     cko  vss  vss  nmos_rvt  l=20n nfin=4
Npout   clk_out mid  vdd  vdd  pmos_rvt  l=20n nfin=12    $ about 7 ps edges into the 16-fin switch
Nnout   clk_out mid  vss  vss  nmos_rvt  l=20n nfin=12

* ---------------------------------------------------------------- wire loads
Cwmid   mid     vss  {1f*wire*cfac}
Cwout   clk_out vss  {1f*wire*cfac}

.ends clkbuf
