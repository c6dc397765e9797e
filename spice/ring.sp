* ring.sp: placeholder until the block is designed

.subckt ring vctl en ck ckb nbias band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 vdd vss
rplace vdd vss 1g
.ends ring
