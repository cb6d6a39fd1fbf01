The ring fault and what catches it
==================================

A tap ring with a gap still extracts as one net, because the metal on its other three sides joins the ends. DRC has nothing against a C-shaped tap either. Neither LVS nor extraction can see the gap, which is why we hold every built cell to our own ring rule (``louver/ringcheck.py``, ``make ringcheck``).

The planted fault ``ring_segment_deleted`` (``tests/faults/ring_segment_deleted.patch``, entry in ``signoff/controller.toml``) makes the deep n-well ring leave out the right side of its p-tap loop on every layer: tap, implant, licon, li1, mcon and met1. The loop becomes a C that still ties the isolated p-well to VSS. The deep n-well ring is drawn by ``draw_dnw``, which the tub of ``rrg_core`` and the lone cell ``ring_dnw`` both use, so both cells lose the side.

Run
---

The patch was applied to a clone of commit 4df3149, the cells were built and the two checks run:

.. code-block:: sh

   git clone -q /work/main /tmp/faultrun && cd /tmp/faultrun && git checkout -q 4df3149
   patch -p1 < tests/faults/ring_segment_deleted.patch
   make -j4
   signoff run signoff/controller.toml --only drc,lvs
   make ringcheck

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Verdict
     - What it printed
   * - ``signoff run --only drc,lvs``, drc
     - PASS
     - 12 of 12 items passed, KLayout and Magic both clean on ``rrg_core`` and ``ring_dnw``.
   * - ``signoff run --only drc,lvs``, lvs
     - OPEN
     - 9 of 12 items passed. ``rrg_core`` matches its schematic. The three items that fail are the lone rings ``ring_ptap``, ``ring_ntap`` and ``ring_dnw`` ("the schematic holds no device"), exactly as on the unpatched design, and each stands on the pending list with a ``tool:`` reason.
   * - ``make ringcheck``
     - fails (exit 2 from make)
     - ``ring open: rrg_core: p-tap loop at (4.06, 23.64) is not closed on tap`` and ``ring open: rrg_core: li1 strap of the p-tap loop at (4.06, 23.64) is not closed``, with the same two lines for ``ring_dnw`` at (1.73, 1.73). Every other cell printed ``ring ok``.

The last line of the sign-off run was ``SIGNOFF PARTIAL controller (not signed off): 1 passed; open: lvs; not run: lock, pex, lef, spec, rebuilt, goals, faults``. So the gap passes DRC and LVS, and only the ring rule reports it. A whole ``signoff run`` (``.ci/run`` on a clean clone of the same commit) plants the fault itself and lists it under faults as caught: ``PASS faults 1 of 1 items passed``.
