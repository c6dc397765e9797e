* ----------------------------------------------------------------------------
* duty_det.sp: chopped duty-cycle detector on the buffer output
* ----------------------------------------------------------------------------

* cmp = 1 means a duty cycle above 50 % in both swap states.

.subckt duty_det clk_out swap sclk cmp vdd vss

* ---------------------------------------------------------------- two-pole average
* With the gate capacitor on avg the poles sit near 16 and 56 MHz and leave
* under 44 uV peak of 4 GHz ripple (95 uV at the fast corner). A step settles
* to 1 % in 49 ns and to 0.1 % in 71 ns, 68 and 101 ns at the slow corner.
* The search reads cmp 32 reference cycles after a code change, 85 ns at
* 375 MHz, which leaves 0.3 % of the change unsettled at the slow corner.
Rav1    clk_out avg1  {20k*rfac}
Cav1    avg1    vss   {200f*cfac}
Rav2    avg1    avg   {80k*rfac}
Cav2    avg     vss   {50f*cfac}                         $ keeps the differential kickback near 0.3 mV

* ---------------------------------------------------------------- half supply
Rtop    vdd     half  {160k*rfac}                        $ 80 kOhm and 50 fF, like the avg side
Rbot    half    vss   {160k*rfac}
Chalf   half    vss   {50f*cfac}

* ---------------------------------------------------------------- chopper
xswapb  vss vdd swap swapb INVx1_ASAP7_75t_R
Nchna   avg     swapb inp  vss  nmos_slvt l=20n nfin=8   $ swap = 0: avg to inp, half to inn; 2 fins left 0.4 % of duty unchopped
Nchpa   avg     swap  inp  vdd  pmos_slvt l=20n nfin=8
Nchnh   half    swapb inn  vss  nmos_slvt l=20n nfin=8
Nchph   half    swap  inn  vdd  pmos_slvt l=20n nfin=8
Nchnx   half    swap  inp  vss  nmos_slvt l=20n nfin=8   $ swap = 1: half to inp, avg to inn
Nchpx   half    swapb inp  vdd  pmos_slvt l=20n nfin=8
Nchny   avg     swap  inn  vss  nmos_slvt l=20n nfin=8
Nchpy   avg     swapb inn  vdd  pmos_slvt l=20n nfin=8

* The StrongARM kicks its gates while it decides, and that charge reaches avg
* and half through switches whose resistance differs by seed and by swap
* state. Holding the gates on their own capacitors makes the kick small and
* nearly independent of the switches, so the chopper cancels the offset.
Cinp    inp     vss   {40f*cfac}                         $ 10 fF held a 128-fin pair's kick only to 0.24 % of duty
Cinn    inn     vss   {40f*cfac}

* ---------------------------------------------------------------- StrongARM
* Evaluates while sclk is high. inp above inn pulls outn low.
Ntail   tail    sclk  vss  vss  nmos_rvt  l=20n nfin=16  $ sized with the 32-fin pair, about 20 ps from a 10 mV input then
Ninp    dp      inp   tail vss  nmos_slvt l=20n nfin=128 $ 3 mV sigma offset before chopping, so each search reaches at ff and 4 GHz
Ninn    dn      inn   tail vss  nmos_slvt l=20n nfin=128
Nlnp    outn    outp  dp   vss  nmos_rvt  l=20n nfin=8   $ latch small beside the input pair, so it adds little offset
Nlnn    outp    outn  dn   vss  nmos_rvt  l=20n nfin=8
Nlpp    outn    outp  vdd  vdd  pmos_rvt  l=20n nfin=8
Nlpn    outp    outn  vdd  vdd  pmos_rvt  l=20n nfin=8
Nrsop   outp    sclk  vdd  vdd  pmos_rvt  l=20n nfin=4   $ precharge while sclk is low
Nrson   outn    sclk  vdd  vdd  pmos_rvt  l=20n nfin=4
Nrsdp   dp      sclk  vdd  vdd  pmos_rvt  l=20n nfin=4
Nrsdn   dn      sclk  vdd  vdd  pmos_rvt  l=20n nfin=4

* ---------------------------------------------------------------- latch and polarity
xlatq   vss vdd outn qb q  NAND2xp5_ASAP7_75t_R
xlatqb  vss vdd outp q  qb NAND2xp5_ASAP7_75t_R
xpol    vss vdd q swap cmp XOR2xp5_ASAP7_75t_R          $ undoes the input swap

* ---------------------------------------------------------------- wire loads
Cwavg1  avg1    vss   {0.15f*wire*cfac}
Cwavg   avg     vss   {0.15f*wire*cfac}
Cwhalf  half    vss   {0.15f*wire*cfac}
Cwswapb swapb   vss   {0.15f*wire*cfac}
Cwinp   inp     vss   {0.15f*wire*cfac}
Cwinn   inn     vss   {0.15f*wire*cfac}
Cwtail  tail    vss   {0.15f*wire*cfac}
Cwdp    dp      vss   {0.15f*wire*cfac}
Cwdn    dn      vss   {0.15f*wire*cfac}
Cwoutp  outp    vss   {0.15f*wire*cfac}
Cwoutn  outn    vss   {0.15f*wire*cfac}
Cwq     q       vss   {0.15f*wire*cfac}
Cwqb    qb      vss   {0.15f*wire*cfac}
Cwcmp   cmp     vss   {0.15f*wire*cfac}

.ends duty_det
