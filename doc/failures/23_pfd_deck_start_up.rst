.. ---------------------------------------------------------------------------
.. 23_pfd_deck_start_up.rst: PFD deck read its paths before they settled
.. ---------------------------------------------------------------------------

PFD deck read its paths before they settled
===========================================

**Seen.** The PFD deck took 16 to 17 minutes a corner. Started from its
operating point and read one cycle later, the same cases at ss gave about
1 ps of Ip more net charge than the deck had printed (20 ps late: 21.5
against 20.2 ps, 20 ps early: -19.1 against -20.6 ps). The deck's zero
start, run for six cycles with three of its cases, gave a zero-skew charge
of -0.95, +0.90, +1.16 and +1.19 ps of Ip in cycles 3 to 6, and the deck
had averaged cycles 3 and 4. One case's charge also moved by 0.4 ps at ss
when the other cases were changed.

**Cause.** From zero (``uic``) the slow nodes of each path, such as its sink
replica, were still settling at ss in the measured cycles, 5.5 to 10.8 ns
in. The nodes themselves were not traced further.
All cases also shared one pair of ideal bias lines, so each case's switch
edges kicked the lines of the others.

**Fix.** The deck starts from the operating point, which solves at ff once
every node has a 10 GOhm shunt, lets one edge pair set up the slow nodes
and reads the next whole cycle. From the operating point, the zero-skew
charge is 1.17, 1.20, 1.21 and 1.21 ps in cycles 1 to 4, so the second
cycle is within 0.03 ps of the settled value. Every case has its own pair
of lines, and a case's charge then moves by at most 0.07 ps with the others
removed. The static kicks come from a DC sweep of held paths. The deck
takes about 3 to 4 CPU minutes a corner on a shared machine. The former
figures were within 0.7 ps of the new ones at tt and within 0.3 ps at ff.
