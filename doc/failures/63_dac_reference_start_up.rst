.. ---------------------------------------------------------------------------
.. 63_dac_reference_start_up.rst: start-up of the DAC line reference
.. ---------------------------------------------------------------------------

Start-up of the DAC line reference
==================================

**Seen.** The bias deck at ff (``signoff sim signoff/ustrel.toml bias
--corner ff`` of 2026-12-22, commit 08a3568) missed bias_settle at
407.6 mV, as in the failure note on operating points with the self-biased
DAC reference. An operating-point deck of the same netlist and header,
run by hand, showed how. The operating state solved by gmin stepping, but
the settle state failed gmin and source stepping, and ngspice fell back
to its transient operating point. That fallback takes the supply's value
at time zero of its ramp, 0 V, so every line came out near 0 V.

**Cause.** The self-biased loop of Nvsd, Nvrd and Nvfd. With Nvsd cut to
one fin the settle state solved at its first setting, and so did a core
share of 12 fins in place of 6. A share of 9 fins did not.

**Fix.** A start-up of the same form as the core's was added to the DAC
line reference. An inverter (Nsud, Nsdd) senses vgd and drives Nkid, which
pulls vdr towards the supply while vgd sits below about 0.2 V. Nsod holds
it off while the block is disabled. In operation stdac sits at 29, 34 and
36 mV at tt, ss and ff, so Nkid is off and the lines are unchanged to
within 0.1 mV at ff. The core share stays at 6 fins, so the DAC gain
sigma is not traded for the start-up. The hand deck then solved both
states at tt, ss and ff without the fallback. The benches' figures on the
new design are given in the model description (section 4.1) and the ring
mismatch record.
