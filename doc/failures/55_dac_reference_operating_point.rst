.. ---------------------------------------------------------------------------
.. 55_dac_reference_operating_point.rst: unsolved operating point of the DAC line reference
.. ---------------------------------------------------------------------------

Unsolved operating point of the DAC line reference
==================================================

**Seen.** With the DAC line's own reference taking a tenth of its bias
(2.5 uA) from the core and the rest from the line, the model bench at tt
and the ring bench at tt both stopped at the first ring deck whose
operating point had to be found from scratch (band 6 at code 8 in the
model bench). Every solver setting reported "timestep too small" at the
initial time point, with trouble at the internal node of the fixture's
high-level tie inverter. The same deck solved with the former bias block
and the new ring, and with the new bias block and the former ring.

**Cause.** The self-biased loop of Nvsd, Nvrd and Nvfd has a state near
zero current, held off only by the core's share. With a tenth from the
core the homotopy left the reference close to that state while the ring
drew its large starting current. A nodeset on the reference's nodes
solved the deck, which points at the start-up share.

**Fix.** The core's share rose to 7.5 uA (6 fins, about a quarter of Nvrd's
bias), and the line resistor went from 1.75 to 1.78 kOhm to keep the code
step at 2.27 mV. The failing deck then solved at its first solver setting.
The DAC gain sigma over seeds 1 to 16 stayed at 2.14 %.
