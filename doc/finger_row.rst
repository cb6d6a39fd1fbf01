The finger row
==============

Every ``Mos``, ``Mirror`` and ``DiffPair`` is one row of gate fingers on shared diffusion, drawn by ``louver/primitives/row.py`` inside its own tap ring. The fingers sit at a pitch of 0.29 um plus L. Each source and drain region carries a column of licon cuts on li1 and, over it, a metal1 strap with its own mcon cuts. Source straps run down into the source bus below the row, and drain straps up into the drain bus above it. The gates rise past the drain bus into a poly strip whose contacts land on the gate bus. Every bus runs the whole length of the row, so that a wire can land anywhere along it.

A diode region (the reference of a mirror) climbs on li1 to the gate strip. Its metal1 strap stays over its diffusion, because the drain bus lies between, and it is drawn 0.29 um wide where a short strap would fall under m1.6.

Design choices
--------------

The gates are contacted at the top only. Taken from one end, the poly of a finger adds about 48 ohm/sq times w/(3 l). The worst finger in the modulator is the reset switch (2.5/0.15 um), at 270 ohm, and with about 3 fF of gate its time constant is under a picosecond. A contact at the bottom would need a second gate bus below the source bus.

A dummy has its gate on S and turns down to a contact on the source strap. Neighbouring dummies share one poly pad and one npc opening. With a pad each, two dummies one pitch apart break npc.2 below L = 0.35 um and poly.2 below L = 0.19 um.

With an odd finger count the row ends on a drain. The diffusion then stops 0.06 um past the last drain contact, and the dummies on that side stand on field oxide 0.075 um (poly.4) beyond it. They keep the poly pitch for the end finger but neither load nor leak into the drain, and they are not devices, so the netlist leaves them out. On the source side and in every even row the dummies stay on the diffusion between two source regions.

The n-well of a pfet row ends 0.18 um outside its n-tap ring (difftap.10). It cannot be trimmed inside the ring: a hole between the diffusion's 0.18 um and the ring's 0.18 um would be 0.80 um high above the row and 0.42 um below it, well under the 1.27 um of nwell.2a.

The netlist states every size with all its digits, so a finger of 1000.005 um is written ``w=1000.005``.

Two sides in one row
--------------------

A ``DiffPair`` (``louver/primitives/pair.py``) puts both sides of a source-coupled pair in one row, on one diffusion and one source bus. Each unit is two fingers sharing a drain between two sources, as in the mirror. The units follow ABBA repeated for the common centroid, or AB for the interdigitated pattern, and the dummies stand at both ends with their gates on S. An odd count of units per side is refused for the common centroid, because the positions of an odd count of A and B units never add up alike.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``GA``, ``GB``
     - gates of side A and side B
   * - ``DA``, ``DB``
     - drains of side A and side B
   * - ``S``
     - common source
   * - ``B``
     - bulk, on the ring

Above the diffusion the row stacks a bus per net, from the bottom DA, DB, GA, GB. The drain buses keep the metal1 pitch of 0.43 um, and the gate buses sit 0.54 um apart. Each finger rises to its own net's level, and neighbouring fingers of one net share a poly pad and a li1 strip there, with a contact each. Below L = 0.27 um a pad is wider than its finger, and at the bus pitch the pads of two neighbouring fingers on the two levels would come within 0.197 um of each other corner to corner, under poly.2. One npc opening covers both gate levels, because openings per level would be 0.17 um apart.

The DA columns carry their metal1 straps up into the DA bus, as in any row. A DB strap would have to cross the DA bus, so it stays over its diffusion and the DB column climbs in li1 under the DA bus to its contacts on the DB bus. The two sides are therefore not drawn alike above the diffusion. In the 4-unit pfet pair of 4/0.35 um, Magic extracts 7.57 fF of wiring on DA and 8.46 fF on DB, and 7.24 fF and 7.39 fF on GA and GB. ``tests/test_pair.py`` keeps this as the strict xfail ``louver:miss:pair_drain_asymmetry``.

Latch-up reach
--------------

Magic checks LU.2, LU.2.1 and LU.3 by growing each tap contact by 14.915 um in both axes (17 steps of 0.84 um and one of 0.635 um for p-taps, 11 of 1.27 um and one of 0.945 um for n-taps) and flagging any source or drain left outside. A row's only taps are its ring. The ring rule allows each tap loop one hole, so we draw no tap strap across a row. Instead the constructor draws the row, grows the ring's contacts the same way, and refuses a row whose source or drain lies beyond them, naming the rule. For a row longer than about 30 um this limits w. Three fingers of 20.2 um with three dummies each side, for example, stop at w = 27.755 um.

The check was set against Magic at that point. On a copy of 1f2819a with the refusal disabled and both tall edge cells set to w = 27.76 um, ``signoff run signoff/controller.toml --only drc`` failed them with six LU.2 and six LU.3 markers each, at y = 15.27 um and 15.33 um. The committed cells at 27.755 um pass, so the check and Magic agree to the 5 nm grid.

Edge sizes
----------

``designs/edges.py`` keeps rows at the edges of what the generator accepts, and ``signoff/controller.toml`` lists them like every other cell, so that the kit's DRC and LVS judge them in every CI run. The first three are descriptions that failed DRC before the shared dummy contacts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Description
     - What it holds
   * - ``edge_nfet_w3_l015_d2``
     - nfet_01v8_lvt, 2 fingers of 3/0.15 um, 2 dummies
     - dummies one pitch apart at the least L (was poly.2 and npc.2)
   * - ``edge_nfet_w1_l025_f24_d3``
     - nfet_01v8_lvt, 24 fingers of 1/0.25 um, 3 dummies
     - the same at L = 0.25 um (was npc.2)
   * - ``edge_mirror_w3_l0155_d2``
     - nfet mirror, 4 units of 3/0.155 um, ratio 3, interdigitated, 2 dummies
     - the same in a mirror (was poly.2 and npc.2)
   * - ``edge_pfet_tall``, ``edge_nfet_tall``
     - 3 fingers of 27.755/20.2 um, 3 dummies
     - the tallest rows of these fingers within LU.3 and LU.2 of the ring
   * - ``edge_nfet_w1000``
     - nfet_01v8_lvt, 1 finger of 1000.005/0.15 um
     - a width that needs seven digits in the netlist
   * - ``edge_nfet_lmin_d0`` to ``_d3``, ``edge_pfet_lmin_d0`` to ``_d3``
     - 3 fingers of 1 um at L = 0.15 um (nfet) and 0.35 um (pfet), no dummy to three
     - field dummies on an odd row at the least L of each model
   * - ``edge_mirror_lmin_d3``
     - nfet mirror, 2 units of 1/0.15 um, 3 dummies
     - three shared dummy contacts in a mirror

The fourth description of the draw, three fingers of 1010/20.2 um pfet_01v8_lvt with three dummies, is now refused with LU.3 before anything is drawn, and its nfet twin with LU.2 (``tests/test_row.py``). At 1f2819a every cell of the library passes DRC, LVS, extraction and LEF in ``signoff run signoff/controller.toml``, bar the lone rings that stand on their ``tool:`` rows, and the ring rule holds on each.

Beside the kit's generator
--------------------------

``tools/kit_compare.py`` draws the same four devices with the kit's Magic device generator, each with its guard ring, and extracts both its cell and ours in Magic. The kit's cell is only measured there and never enters our build. Our rows carry one dummy each side. The kit's generator has no dummies, so its second row gives it two more active fingers instead. The table below is from ``$PYTHON_EXE tools/kit_compare.py`` at 1f2819a.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Area (um2)
     - Ours/kit
     - C_D (fF)
     - AD (um2)
     - C_G (fF)
     - Magic DRC
   * - nfet 1/0.15, 2 fingers
     - kit, kit +2, ours
     - 7.53, 10.41, 12.94
     - 1.72, 1.24
     - 0.383, 0.766, 0.877
     - 0.330, 0.660, 0.290
     - 0.465, 0.825, 0.988
     - 6, 12, 0
   * - nfet 2/0.5, 3 fingers
     - kit, kit +2, ours
     - 15.68, 21.98, 27.20
     - 1.73, 1.24
     - 1.049, 1.600, 1.977
     - 1.160, 1.740, 1.160
     - 1.324, 2.113, 2.444
     - 0, 0, 0
   * - pfet 2/0.5, 4 fingers
     - kit, kit +2, ours
     - 20.24, 26.86, 31.87
     - 1.57, 1.19
     - 1.168, 1.753, 2.296
     - 1.160, 1.740, 1.160
     - 1.794, 2.616, 3.095
     - 0, 0, 0
   * - pfet 4/0.5, 8 fingers
     - kit, kit +2, ours
     - 49.46, 59.24, 66.67
     - 1.35, 1.13
     - 4.444, 5.556, 6.431
     - 4.640, 5.800, 4.640
     - 4.594, 5.705, 6.898
     - 0, 0, 0

Area is the bounding box with the ring. C_D and C_G are the sums of every capacitor that ext2spice writes at cthresh 0 between the net and another node, and AD is the drain diffusion of the extracted devices. The kit's cell comes out unwired, with every column its own net, so its figures hold no bus at all and are a lower bound for a wired device.

Our rows are 1.35 to 1.73 times the kit's area, or 1.13 to 1.24 times once the kit has two more fingers. Nearly all of it is height, from the source bus below and the drain bus and gate strip above the row, which make our cells 0.7 um to 0.8 um taller. The metal1 straps cost drain capacitance, most of it to the source straps 0.06 um plus L away. The same script on an export of ecec1c7, before the straps, gave 0.675, 1.462, 1.686 and 4.010 fF of drain capacitance for our four rows. The kit's 0.15 um cells fail met1.6 in Magic (six and twelve markers on their isolated gate pads), and ours have no marker.
