Layout
======

The core is drawn by layout/winc_core.py, a klayout.db script run under ``klayout -zz`` with the
kit's PCells (``make layout``). It writes build/layout/winc_core.gds and, for the OTA's own bench,
build/layout/winc_ota_drawn.gds, which holds the OTA alone. Each block is one cell drawn by its own
module (layout/ota.py, bias.py, tgate.py, lshift.py, mim.py) and placed by layout/core.py, which also
draws every wire and via between the blocks by hand. layout/rules.py measures two of the kit's rules
on the drawn core. No GDS is committed, and doc/layout.png is drawn from the GDS by doc/plot_layout.py.

.. image:: layout.png

Floorplan of the core
---------------------

The core is 630 um wide and 212 um high (133,000 um2 in the bounding box), which is more than three
times the 0.04 mm2 of the plan, because the OTAs stand in one row and the lower right is empty. The
blocks stand as follows:

- The bias cell sits at the origin. The five OTAs stand in one row above it at a 112 um pitch, in
  the order OTA1, OTA3, OTA2, OTA4, OTA5, so that each ladder node spans only three of them.
- Between the bias and the OTAs a channel carries the five Ig lines, the two cut lines, and a vss
  and a vdd track that hold en and en_n of OTA2, OTA4 and OTA5.
- vbt, vbg, vbnc and vbpc run on Metal3 across the OTA row at the height of the OTA's own pads,
  each with one via onto every pad. vbp runs on Metal5 over a vdd strip on Metal3 inside the
  OTAs' NWell, because capacitance from vbp to vss makes vbp lag VDD at 1 MHz and every fold source
  then carries the supply into the ladder.
- Over the OTAs a channel carries vin, o1, n1, n2, vout and vcm on Metal3, each between vss lines.
  Metal4 risers come up to it straight from the OTA pads.
- The node capacitors stand over that channel: C1 over OTA1 and OTA3, C2 over OTA2 and C3 over
  OTA4 and OTA5, with the supply cancel capacitor beside C3.
- The three level shifters and the four test gates stand in a column on the left, beyond a vdd
  and a vss spine on Metal4 that join every block's rails. Every port is labelled on metal in the
  top cell, on the left edge or, for vin, vcm and vout, at the right end of their tracks.

Node capacitors
---------------

Each node's capacitor is an array of 10 um MIM units and one trim unit on one pair of plates: the
bottom plates (Metal5) merge into one vss plate and the top plates (TopMetal1) into one node plate,
which leave through tabs under the array. The unit count and the trim are set from the extracted
node capacitances that bench nodes reads, so that C1, C2 and C3 are again 2.00, 0.98 and 2.00 pF in
total with the 0.10 pF VOUT load. The same numbers stand in circuits/winc_core.sp and in layout/core.py,
and lvs holds the two equal.

Rules measured by our own script
--------------------------------

layout/rules.py measures two of the kit's rules on the flattened core. LU.b takes every part of an
N+ area outside a well and its distance to the nearest substrate tie. The wide-metal rule counts
spaces under 0.22 um beside Metal1 wider than 0.3 um, under 0.24 um beside Metal2 to Metal5 wider
than 0.39 um over a run above 1 um, under 0.6 um where width and run pass 10 um, and under 5 um
beside TopMetal2 wider than 5 um over a run above 50 um. The command bench rules in
signoff/winc_core.toml prints both figures, and two project rows hold them. tests/test_rules.py
checks the script on small layouts built in the test.

Small cells
-----------

winc_tgate is one thick-oxide NMOS and PMOS pair (2.4 um by 6.2 um). winc_lshift (41.9 um by
6.75 um) keeps its thin-oxide input inverter in a notch without ThickGateOx, with its own NWell on
vddl, apart from the thick-oxide latch's NWell on vdd.

OTA
---


The OTA cell is 108.0 um wide and 78.4 um high (8,467 um2), with its origin at the lower left.
It is drawn once and placed five times in the core. Every device is a kit PCell sized as in the
schematic, and the whole cell lies under ThickGateOx. vss runs along the bottom edge and vdd
along the top edge as full-width Metal1 rails. The pair, the current sources and the fold are
centred on one vertical line at x = 54.0 um, which we call the centre line below.

Floorplan
~~~~~~~~~

From the bottom up:

- vss rail (0 to 1.2 um) with a substrate tie along its whole length, and a vss strap with a tie
  column 0.5 um in from each side, up to 47 um.
- Cut switches (activ 2 to 7 um): xsb and xsa on the left of the centre line, xsga, xsgb and xss
  on the right. Their gates share one poly line, contacted at its left end for en. The source
  buses ta, tb, ns, ga and gb run in Metal2 above them (8.2 to 10.6 um).
- Current-source row (activ 12.3 to 32.3 um), described under Matching. vbt runs on a poly line
  under it, and nc in Metal2 at 11.95 um.
- The pair source lines sa (Metal2, 34.2 um) and sb (Metal3, 35.8 um), without shields.
  nc crosses from the right xns drain to xnc in Metal2 at 32.85 um.
- Input pair (activ 37.5 to 42.5 um) with inn on a poly line below it and inp on one above it.
  The degeneration units sit to its left and the phase-trim MIMs xcn and xcp to its right. The
  link buses da and db run above the pair at 44.4 and 45.0 um.
- Pair cascodes xka and xkb (activ 46.5 to 56.5 um), centred, with a tie column on each side.
  To their right are xcf, the sink cascode xnc and its switches xnd, xgnd, xgnn and xgpn. xgd
  sits on the left. A vss line runs across the cell at 46.7 um. fa and fb run at 57.2 and
  57.8 um.
- NWell from 58.8 um to the top. xfa is centred with one half of xpsa on each side. Under those
  halves sit xdb on the left and xca on the right, with xfu above xca. The holds xhd and xhe and
  the gate switches xgpu and xgpp are to the right, and xig is to the left. pa runs in Metal2 at
  76.0 um, under the vdd rail (76.6 to 77.8 um) and its well tie.

Matching
~~~~~~~~

- Input pair. xpa and xpb are four 5 um segments each at L = 1.5 um, in the order
  A B B A A B B A (A for xpa), all drawn the same way round. Both centroids lie on the centre
  line. Each end has a shorted dummy of the same size, and a tie column stands beyond each dummy.
- Current-source row. The order is D, xns, xtb, xta, quad, xta, xtb, xns, D (D for a dummy).
  xta, xtb and xns are two 20 um by 12 um segments each, mirrored about the centre line with
  their drains facing it, and share the vbt gate line. The quad in the middle holds xga and xgb
  as 2 um segments turned by a quarter under one vbg gate band, in the order A B B A (A for
  xga). Every device in the row thus has its centroid on the centre line. The dummies are 20 um
  by 2 um with gate, source and drain on vss. Ties stand in the four wider gaps, two of them
  next to the quad.
- Fold source. xfa copies the fold reference in the bias cell, so it cannot be interdigitated
  with that reference. It is drawn instead as one two-finger PCell of 15 um by 12 um fingers,
  centred on the centre line, with fa as the shared drain between the fingers. A linear gradient
  along the row raises the current of one finger as much as it lowers that of the other. The
  fold current therefore takes its value at the centre line, as the tail and sink currents do,
  and the gradient cancels in the output current. The shared drain also keeps fa compact.
- Pair cascodes. xka and xkb are two 20 um PCells each (two 10 um fingers at L = 0.6 um), in the
  order A B B A directly above the pair, centred on the same line.
- Fold side. xdb is the mirror image of xca across the centre line, and xpsa is split into two
  halves (50 um in 8 fingers each) that mirror each other on both sides of xfa.
- Degeneration. xra, xrr, xrs and xrb are turned by a quarter under one gate band, in that order.
  xra and xrb then share a centroid, and so do the two replica units. ng leaves the band through
  the gap between xrr and xrs.

Signal nodes
~~~~~~~~~~~~

- out is a 3.3 um strap between the shared middle drains of xca and xnc, which are stacked one
  above the other. Its pad sits on xnc, 4.8 um below the well edge.
- sa and sb carry no shields. Wiring on them adds phase lead that the MIM trims cancel only at
  the nominal capacitor corner, so both are kept short and away from other lines.
- sa runs in Metal2 at 34.2 um from xra to the last xpa segment. The xga islands reach the xta
  drains through short Metal2 hops over the ties beside the quad.
- sb runs on Metal3 at 35.8 um from the left xtb drain to x = 66.67 um, and on in Metal2 at
  34.7 um to the right xtb drain. The xgb islands are joined in Metal2 above the quad and rise
  to sb once. sa and sb therefore meet only where drops cross them.
- nc runs in Metal2 under the current-source row between the xns drains, and from the right xns
  drain to xnc at 32.85 um, clear of sa and sb.
- inn and inp leave the ends of their gate lines in Metal2 and run to the bottom plates of xcn
  and xcp. A vss line runs above inp, where the link buses are. There is none below inn, where it
  would load sb.
- fa is the middle drain of xfa, the drains of xka, one Metal2 bus to xca and the top plate of
  xcf beside that bus.
- No supply-following net (vdd, pa, fa, fb, gpc) is drawn next to inp, inn, sa, sb or nc. out
  meets fa and gpc only inside xca.

The worst N+ point is 13.4 um from a substrate tie.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The table gives the Cw elements of the extracted netlist, summed per net, with the largest
parts. sa and sb have no coupling to a supply-following net, and 0.49 fF to each other.

::

  Net   Total (fF)   Largest parts (fF)
  sa    11.0         vss 6.22, vbt 1.98, inn 0.95, da 0.56, sb 0.49
  sb    12.1         vss 5.07, vbt 1.91, ta 1.38, inp 0.79, db 0.74, inn 0.55
  inn   12.2         vss 7.75, inp 1.05, nc 0.96, sa 0.95, da 0.74
  inp   14.8         vss 11.07, inn 1.05, db 0.92, sb 0.79, nc 0.59
  out   1.8          fa 0.64, gnc 0.32, nc 0.29, gpc 0.24
  nc    18.6         vss 9.46, vbt 4.52, ns 1.00, inn 0.96, inp 0.59
  fa    10.4         vss 2.18, da 1.73, vbp 1.50, vdd 1.24, fb 1.13

About 6.3 fF of sa and of sb lies in the devices' own metal, which the routing cannot change.
Each 20 um tail drain strip carries 0.83 fF to its vbt gate and about 0.7 fF to the tie or tail
source beside it, and each pair source strip about 0.5 fF. Routing adds 4.7 fF to sa and 5.8 fF
to sb, set by the spans from xra to the last xpa segment and from one xtb drain to the other.

Ports
~~~~~

Each port ends on a 0.6 um square Metal2 pad with its name on the Metal2 text layer. The inn
and inp pads sit on the Metal2 landings of the MIM bottom plates.

::

  Port   Pad centre (um)   Net at the pad
  vdd    (105.00, 77.20)   vdd rail
  vss    (3.00, 0.60)      vss rail
  inp    (87.73, 43.20)    xcp bottom plate landing, inp line
  inn    (79.33, 36.80)    xcn bottom plate landing, inn line
  out    (70.50, 54.00)    middle drain of xnc
  en     (106.00, 20.00)   en strap along the right side
  en_n   (28.40, 53.80)    en_n strap on the left
  ig     (30.03, 63.30)    source of xig
  vbt    (54.00, 12.90)    under the quad, from the vbt gate line
  vbg    (54.00, 31.50)    over the quad, from its gate band
  vbnc   (79.16, 49.00)    source of xgnn
  vbp    (42.51, 59.47)    gate line of xfa
  vbpc   (80.12, 58.10)    between xgpn and xgpp

Notes for the core
~~~~~~~~~~~~~~~~~~

- The MIM plates come down to Metal2 through five via stacks, whose Metal3 and Metal4 landings
  are 0.7 by 0.61 um each. They are centred at (79.33, 36.80) for inn, (87.73, 43.20) for inp,
  (74.63, 40.55) for nc, (64.25, 57.20) for fa and (64.25, 53.25) for vss. Core routes must keep
  clear of them.
- The only other Metal3 is the sb strap from (33.02, 35.70) to (66.67, 35.90), inside the band
  from 33.0 to 36.0 um that core routes keep free. There is no other Metal4.
- Metal5 and TopMetal1 leave the MIMs only to reach those landings: the TopMetal1 band that joins
  the two nc plates runs 2.1 um beyond xcn, Metal5 tabs lead from the bottom plates of xcn and
  xcp, and TopMetal1 covers xcf up to its fa landing.
- Metal4 over xcn and xcp faces their bottom plates, which are inn and inp, so no supply-following
  route should cross them there.
- The vss straps stand 0.5 um in from each side, the NWell reaches both sides, and the nBuLay of
  the well tie stays 0.76 um in. Three cells side by side, one of them mirrored, pass the kit's
  DRC deck.

Bias
----


The bias cell is 148.6 um wide and 56.6 um high (8,411 um2), with its origin at the lower left.
It holds three NMOS rows under one PMOS band. vss runs along the bottom edge and vdd along the
top edge as full-width Metal1 rails. Metal3 and Metal4 are free over the whole cell.

Floorplan
~~~~~~~~~

From the bottom up:

- vss rail (0 to 1.2 um) with a substrate tie along its whole length. The vbt gate bus runs just
  above it, away from every vdd wire.
- vbt row (activ 2 to 22 um) with the eleven 20 um by 12 um fingers of xir, xtc, xnft1/2 and
  xnfd1/2, and a dummy at each end.
- Channel A (22.4 to 26.3 um) with one Metal2 track each for vbt, sir, stc, tcc, nft, nfs and nfp.
- A vss track at 27.2 um with 17 substrate ties. It joins the rail through Metal1 straps at both
  edges. The worst N+ point is 13.7 um from a tie.
- Row B (activ 29 to 34 um) with, from left to right, xpass, the switch replicas of the vbt row,
  xsu, xnfk, xnn1/xnn2, xtcc, the converter xvc with xgr1 stacked above it, xngd1/2 and
  xngs1/2. The region from 28 to 70 um holds only the vbt pad.
- Channel B (35 to 36.5 um) with vbnc and vbg in the lowest track, vbpc and grr in the next and
  vbp in the top one. The NWell edge is at 35.95 um, so vbp lies inside the well and the others
  below it.
- PMOS band (activ from 37.4 um) with, from left to right, xpfs1/2, the fold reference with its
  dummies, xpfc, xpcd, xpdd with xpnc, xpncc and the Ig mirror. xgsr sits above the Ig row. The
  pfs and pfx tracks run above the band, and ntap1 ties sit under the vdd rail.

Matching
~~~~~~~~

- vbt family. All gates are on vbt, L = 12 um and every finger is 20 um wide. The order is
  D, nfd nft nft nfd, xir, xtc, xir, nfd nft nft nfd, D (D for a dummy). xtc is the centre
  finger and the two xir fingers flank it. xir, xtc, the tail copies and the sink copies then
  share one centroid at the middle of the row. Each device apart from xtc has as many fingers
  with current to the left as to the right. Each group of four shares its nfp drains and its nft
  source, and every segment has its own activ, 0.42 um from the next.
- The dummies are 2 um long at the same spacing, so the outer fingers see the same neighbouring
  poly as the inner ones. Full 12 um dummies would have added 20 um to the row. Gate, source and
  drain of each dummy are on vss.
- The vbt switch replicas form one 22-finger device of 5 um fingers at L = 0.6 um, with vss on
  every other strip. Their drains follow the same order as the copies they serve (nfs nft nfs nft
  sir stc sir nft nfs nft nfs), so the row is symmetric about stc.
- Fold reference. xpfd1 and xpfd2 are four 15 um by 12 um fingers with shared diffusion in the
  order ABBA (xpfd1 outside, xpfd2 inside). Each end has a 2 um dummy on vdd. The switch replicas
  xpfs1/2 are on the left and the cascode xpfc on the right.
- Ig mirror. There are eight 10 um by 2.7 um fingers in the order pg1 pg2, pg3 pga pgc pg4,
  pg5 pgb, with a dummy of the same size at each end. The diode halves xpga and xpgc share the
  vpg strip at the centre of the row, pg3 and pg4 sit next to them and pg1 and pgb at the ends.
  All eight gates are contacted to one Metal2 vpg bus under the row.
- Half-Ig sink. xngd1 and xngd2 are a mirror pair around their shared vbg drain, and so are
  xngs1 and xngs2 around ngs. The two pairs sit side by side.

Quiet and supply-following lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vbt is contacted along the bottom of its row and runs in channel A, over the substrate and far
from vdd. Its wiring to vdd extracts to 0.06 fF. The vbnc bus over row B and the vbnc track stay
outside the NWell. vbp runs from the fold-reference gate bus through Metal2 over the NWell to
xpfc and xnfk. vbpc runs over the NWell along the PMOS gate row, apart from a 15 um link from
xsu to xtcc in channel B. Neither line lies over a substrate tie. In extraction, vbp has 71 fF of
wiring capacitance to vdd and 2.3 fF to vss, and vbpc has 3.7 fF to vdd and 1.0 fF to vss.

Ports
~~~~~

Every port ends on a 0.6 um Metal2 pad with its label on Metal2's text layer (10/25). Centres are
in um from the cell origin.

::

  Port   x        y       Where
  vss    10.00    0.60    on the vss rail
  vdd    10.00    56.00   on the vdd rail
  iref   3.13     28.30   drain of xpass
  vc     110.16   30.33   gate of xvc
  vbt    46.00    28.30   riser from the vbt track
  vbg    128.85   34.30   drain strip of xngd
  vbnc   104.00   35.15   vbnc track
  vbp    99.60    36.35   vbp track
  vbpc   108.20   37.07   vbpc gate bus
  ig1    116.60   54.50   row along the top edge
  ig2    122.10   54.50   row along the top edge
  ig3    127.60   54.50   row along the top edge
  ig4    133.10   54.50   row along the top edge
  ig5    138.60   54.50   row along the top edge

The five Ig pads form one row at a 5.5 um pitch above the Ig mirror, centred 2.1 um below the
top edge.
