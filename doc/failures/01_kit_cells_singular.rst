.. ---------------------------------------------------------------------------
.. 01_kit_cells_singular.rst: kit cell netlists with no DC path
.. ---------------------------------------------------------------------------

Kit cells give a singular DC matrix
===================================

**Seen.** A deck holding only the reference buffer (two kit buffers) failed
its operating point at tt: gmin and source stepping failed and every internal
node of the cells read NaN.

**Cause.** The kit's cell netlists carry extracted parasitics, and several of
their nodes connect to the rest of the cell through capacitors alone, so they
have no DC path.

**Fix.** Every simulation runs with ``.option rshunt=1e12``, set once under
``[spice]`` in the sign-off configuration so that the header of every bench
carries it.
