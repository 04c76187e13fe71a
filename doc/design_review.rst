VIELO design review
===================

This table carries every finding of the reviews of VIELO: the plan's review (DR-1 to DR-10),
the cases of the second review of the plan (R2-1 to R2-3), the review of the first cut (FC-1 to
FC-12), the review of the revised plan (AR-1 to AR-5) and findings made later while designing
(L-1 and on). Each row gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and its state.

A run is named by its bench and corner. ``signoff sim signoff/vielo.toml BENCH --corner C``
leaves it in ``build/signoff/vielo.sim.BENCH/spec/BENCH/C/``, and ``signoff run`` in
``build/signoff/vielo/spec/``. The state is **shown** when the named run shows the fix in full,
**part shown** when only part is shown (the rest is said), and **open** when the fix is not yet
shown. Every open item is also a row of ``signoff/pending``.

@TABLE@
