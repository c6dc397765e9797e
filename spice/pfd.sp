* ----------------------------------------------------------------------------
* pfd.sp: phase-frequency detector of hand-sized devices
* ----------------------------------------------------------------------------

* Every device on an edge that reaches up or dn has four times or more the
* fins of the kit cells it replaces, so the detector's zero moves with
* mismatch by about half as much. Devices that only hold a state or time the
* reset are small, because their mismatch moves no edge.

.subckt pfd ref fb up upb dn dnb vdd vss

* ---------------------------------------------------------------- ref input
* The settled phase depends on the ref and fb loads, so each input must
* load its net as the kit flip-flop's clock pin did. The inverter's 5 fins
* load a BUFx2 about 0.14 fF less than that pin at ss and ff, and cpu
* makes up the difference. Only the NMOS times the rising edge, so the
* PMOS is one fin.
Nui1  rbu  ref  vss vss nmos_lvt l=20n nfin=4   $ times the rising edge
Npui1 rbu  ref  vdd vdd pmos_lvt l=20n nfin=1   $ restores rbu within the low half period
cpu   ref  vss  {0.14f*cfac}                    $ rest of the kit clock pin's load
Npui2 rcu  rbu  vdd vdd pmos_lvt l=20n nfin=12  $ times the rising edge
Nui2  rcu  rbu  vss vss nmos_lvt l=20n nfin=2   $ falling edge is untimed

* ---------------------------------------------------------------- ref master
* mu is armed while ref is low and cleared by rst. It is static when ref
* rises, so its devices carry no edge. The feedback inverter has two fins,
* because with one the detector bench's operating point failed to solve at
* ss (nominal) and at tt (one seed).
Nmu1  mu   rcu  smu vss nmos_lvt l=20n nfin=2   $ holds mu low while ref is high
Nmu2  smu  mbu  vss vss nmos_lvt l=20n nfin=2   $ as nmu1
Nmu3  mu   rst  vss vss nmos_lvt l=20n nfin=2   $ clears mu
Npmu3 pmu  rst  vdd vdd pmos_lvt l=20n nfin=2   $ arms mu
Npmu1 mu   rcu  pmu vdd pmos_lvt l=20n nfin=2   $ arms mu while ref is low
Npmu2 mu   mbu  pmu vdd pmos_lvt l=20n nfin=2   $ as npmu1
Nbu   mbu  mu   vss vss nmos_lvt l=20n nfin=2   $ feedback only
Npbu  mbu  mu   vdd vdd pmos_lvt l=20n nfin=2   $ feedback only

* ---------------------------------------------------------------- ref slave
* wu falls when ref rises on an armed master, and qu is set through the
* NOR with rst, so qu falls as soon as the reset starts.
* nwu3 has three fins, because with two the detector bench's operating
* point failed to solve at one ss seed.
Nwu1  wu   rcu  swu vss nmos_lvt l=20n nfin=12  $ edge device, next to the output
Nwu2  swu  mu   vss vss nmos_lvt l=20n nfin=12  $ static high at the edge, in series with nwu1
Nwu3  wu   qu   vss vss nmos_lvt l=20n nfin=3   $ holds wu low while qu is set
* The stack that restores wu is stronger than the one that sets qu. With
* four fins the operating point settled at mid-rail on qu and rst, with the
* masters cleared, at every corner tried.
Npwu3 wu   qu   pwu vdd pmos_lvt l=20n nfin=16  $ restores wu after the reset, outruns npqu2 at start-up
Npwu1 pwu  rcu  vdd vdd pmos_lvt l=20n nfin=16  $ as npwu3
Npwu2 pwu  mu   vdd vdd pmos_lvt l=20n nfin=16  $ as npwu3
Npqu1 pqu  rst  vdd vdd pmos_lvt l=20n nfin=16  $ static low at the edge, in series with npqu2
Npqu2 qu   wu   pqu vdd pmos_lvt l=20n nfin=16  $ edge device, next to the output
Nqu1  qu   rst  vss vss nmos_lvt l=20n nfin=4   $ clears qu at the reset
Nqu2  qu   wu   vss vss nmos_lvt l=20n nfin=2   $ holds qu low between edges

* ---------------------------------------------------------------- fb input
Nfi1  rbd  fb   vss vss nmos_lvt l=20n nfin=4   $ copy of the ref side
Npfi1 rbd  fb   vdd vdd pmos_lvt l=20n nfin=1   $ copy of the ref side
cpd   fb   vss  {0.14f*cfac}                    $ copy of the ref side
Npfi2 rcd  rbd  vdd vdd pmos_lvt l=20n nfin=12  $ copy of the ref side
Nfi2  rcd  rbd  vss vss nmos_lvt l=20n nfin=2   $ copy of the ref side

* ---------------------------------------------------------------- fb master
Nmd1  md   rcd  smd vss nmos_lvt l=20n nfin=2   $ copy of the ref side
Nmd2  smd  mbd  vss vss nmos_lvt l=20n nfin=2   $ copy of the ref side
Nmd3  md   rst  vss vss nmos_lvt l=20n nfin=2   $ copy of the ref side
Npmd3 pmd  rst  vdd vdd pmos_lvt l=20n nfin=2   $ copy of the ref side
Npmd1 md   rcd  pmd vdd pmos_lvt l=20n nfin=2   $ copy of the ref side
Npmd2 md   mbd  pmd vdd pmos_lvt l=20n nfin=2   $ copy of the ref side
Nbd   mbd  md   vss vss nmos_lvt l=20n nfin=2   $ copy of the ref side
Npbd  mbd  md   vdd vdd pmos_lvt l=20n nfin=2   $ copy of the ref side

* ---------------------------------------------------------------- fb slave
Nwd1  wd   rcd  swd vss nmos_lvt l=20n nfin=12  $ copy of the ref side
Nwd2  swd  md   vss vss nmos_lvt l=20n nfin=12  $ copy of the ref side
Nwd3  wd   qd   vss vss nmos_lvt l=20n nfin=3   $ copy of the ref side
Npwd3 wd   qd   pwd vdd pmos_lvt l=20n nfin=16  $ copy of the ref side
Npwd1 pwd  rcd  vdd vdd pmos_lvt l=20n nfin=16  $ copy of the ref side
Npwd2 pwd  md   vdd vdd pmos_lvt l=20n nfin=16  $ copy of the ref side
Npqd1 pqd  rst  vdd vdd pmos_lvt l=20n nfin=16  $ copy of the ref side
Npqd2 qd   wd   pqd vdd pmos_lvt l=20n nfin=16  $ copy of the ref side
Nqd1  qd   rst  vss vss nmos_lvt l=20n nfin=4   $ copy of the ref side
Nqd2  qd   wd   vss vss nmos_lvt l=20n nfin=2   $ copy of the ref side

* ---------------------------------------------------------------- both set
* both_n falls once both sides are set. The second NAND, with its inputs
* swapped, gives qu and qd the same load and the same stack position.
Nan1  both_n qu  san vss nmos_lvt l=20n nfin=4  $ common path, its mismatch moves both windows alike
Nan2  san    qd  vss vss nmos_lvt l=20n nfin=4  $ as nan1
Npan1 both_n qu  vdd vdd pmos_lvt l=20n nfin=4  $ as nan1
Npan2 both_n qd  vdd vdd pmos_lvt l=20n nfin=4  $ as nan1
Nab1  spare  qd  sab vss nmos_lvt l=20n nfin=4  $ load balance only
Nab2  sab    qu  vss vss nmos_lvt l=20n nfin=4  $ load balance only
Npab1 spare  qd  vdd vdd pmos_lvt l=20n nfin=4  $ load balance only
Npab2 spare  qu  vdd vdd pmos_lvt l=20n nfin=4  $ load balance only

* ---------------------------------------------------------------- close
* close falls two stages after both_n and ends both windows together.
Ncl1  clb    both_n vss vss nmos_lvt l=20n nfin=4   $ common path
Npcl1 clb    both_n vdd vdd pmos_lvt l=20n nfin=6   $ common path
Ncl2  close  clb    vss vss nmos_lvt l=20n nfin=12  $ drives 48 fins of window gates
Npcl2 close  clb    vdd vdd pmos_lvt l=20n nfin=18  $ drives 48 fins of window gates

* ---------------------------------------------------------------- reset
* rst rises three slow stages after both_n, well after close has ended
* both windows, so qu and qd never end a window on their own. The long
* devices set the delay and hold the reset long enough to clear the
* masters.
Nrd1  rd1  both_n vss vss nmos_rvt l=40n nfin=2  $ delay stage
Nprd1 rd1  both_n vdd vdd pmos_rvt l=40n nfin=2  $ delay stage
Nrd2  rd2  rd1    vss vss nmos_rvt l=40n nfin=2  $ delay stage
Nprd2 rd2  rd1    vdd vdd pmos_rvt l=40n nfin=2  $ delay stage
Nrd3  rst  rd2    vss vss nmos_lvt l=20n nfin=6  $ drives 48 fins of reset gates
Nprd3 rst  rd2    vdd vdd pmos_lvt l=20n nfin=8  $ drives 48 fins of reset gates

* ---------------------------------------------------------------- windows
* Each window opens on its own slave and closes on close. The opening
* device sits next to the output, so the stack's inner node is already low
* when it switches.
Nxu1  nu   qu    sxu vss nmos_lvt l=20n nfin=16  $ opens the up window
Nxu2  sxu  close vss vss nmos_lvt l=20n nfin=16  $ static high at the opening
Npxu1 nu   qu    vdd vdd pmos_lvt l=20n nfin=4   $ only acts after close has ended the window
Npxu2 nu   close vdd vdd pmos_lvt l=20n nfin=12  $ ends the up window
Nxd1  nd   qd    sxd vss nmos_lvt l=20n nfin=16  $ copy of the up side
Nxd2  sxd  close vss vss nmos_lvt l=20n nfin=16  $ copy of the up side
Npxd1 nd   qd    vdd vdd pmos_lvt l=20n nfin=4   $ copy of the up side
Npxd2 nd   close vdd vdd pmos_lvt l=20n nfin=12  $ copy of the up side

* ---------------------------------------------------------------- up outputs
* The pass gate stands in for the first inverter's delay, so upb and up
* cross together.
Nou1  ou1  nu   vss vss nmos_lvt l=20n nfin=12  $ first stage of upb
Npou1 ou1  nu   vdd vdd pmos_lvt l=20n nfin=18  $ first stage of upb
Nou2  upb  ou1  vss vss nmos_lvt l=20n nfin=24  $ drives the 84-fin switch gate
Npou2 upb  ou1  vdd vdd pmos_lvt l=20n nfin=36  $ drives the 84-fin switch gate
Nonu  nu   vdd  ot  vss nmos_lvt l=20n nfin=8   $ matches the delay of nou1 and npou1
Nopu  nu   vss  ot  vdd pmos_lvt l=20n nfin=12  $ matches the delay of nou1 and npou1
Nou3  up   ot   vss vss nmos_lvt l=20n nfin=24  $ drives the 84-fin switch gate
Npou3 up   ot   vdd vdd pmos_lvt l=20n nfin=36  $ drives the 84-fin switch gate

* ---------------------------------------------------------------- dn outputs
Nod1  od1  nd   vss vss nmos_lvt l=20n nfin=12  $ copy of the up side
Npod1 od1  nd   vdd vdd pmos_lvt l=20n nfin=18  $ copy of the up side
Nod2  dnb  od1  vss vss nmos_lvt l=20n nfin=24  $ copy of the up side
Npod2 dnb  od1  vdd vdd pmos_lvt l=20n nfin=36  $ copy of the up side
Nond  nd   vdd  pt  vss nmos_lvt l=20n nfin=8   $ copy of the up side
Nopd  nd   vss  pt  vdd pmos_lvt l=20n nfin=12  $ copy of the up side
Nod3  dn   pt   vss vss nmos_lvt l=20n nfin=24  $ copy of the up side
Npod3 dn   pt   vdd vdd pmos_lvt l=20n nfin=36  $ copy of the up side

* ---------------------------------------------------------------- wire loads
* The stack nodes carry a load too, as the kit cells' extracted nodes do. A
* deck stopped with "timestep too small" at tt without them.
cw1   rbu    vss {0.15f*wire*cfac}
cw2   rcu    vss {0.15f*wire*cfac}
cw3   mu     vss {0.15f*wire*cfac}
cw4   mbu    vss {0.15f*wire*cfac}
cw5   wu     vss {0.15f*wire*cfac}
cw6   qu     vss {0.15f*wire*cfac}
cw7   rbd    vss {0.15f*wire*cfac}
cw8   rcd    vss {0.15f*wire*cfac}
cw9   md     vss {0.15f*wire*cfac}
cw10  mbd    vss {0.15f*wire*cfac}
cw11  wd     vss {0.15f*wire*cfac}
cw12  qd     vss {0.15f*wire*cfac}
cw13  both_n vss {0.15f*wire*cfac}
cw14  spare  vss {0.15f*wire*cfac}
cw15  clb    vss {0.15f*wire*cfac}
cw16  close  vss {0.15f*wire*cfac}
cw17  rd1    vss {0.15f*wire*cfac}
cw18  rd2    vss {0.15f*wire*cfac}
cw19  rst    vss {0.15f*wire*cfac}
cw20  nu     vss {0.15f*wire*cfac}
cw21  nd     vss {0.15f*wire*cfac}
cw22  ou1    vss {0.15f*wire*cfac}
cw23  ot     vss {0.15f*wire*cfac}
cw24  od1    vss {0.15f*wire*cfac}
cw25  pt     vss {0.15f*wire*cfac}
cw26  up     vss {0.15f*wire*cfac}
cw27  upb    vss {0.15f*wire*cfac}
cw28  dn     vss {0.15f*wire*cfac}
cw29  dnb    vss {0.15f*wire*cfac}
cw32  smu    vss {0.15f*wire*cfac}
cw33  pmu    vss {0.15f*wire*cfac}
cw34  swu    vss {0.15f*wire*cfac}
cw35  pwu    vss {0.15f*wire*cfac}
cw36  pqu    vss {0.15f*wire*cfac}
cw37  smd    vss {0.15f*wire*cfac}
cw38  pmd    vss {0.15f*wire*cfac}
cw39  swd    vss {0.15f*wire*cfac}
cw40  pwd    vss {0.15f*wire*cfac}
cw41  pqd    vss {0.15f*wire*cfac}
cw42  san    vss {0.15f*wire*cfac}
cw43  sab    vss {0.15f*wire*cfac}
cw44  sxu    vss {0.15f*wire*cfac}
cw45  sxd    vss {0.15f*wire*cfac}

.ends pfd
