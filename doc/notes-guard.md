# Notes: the rectifier's deep n-well, its guard ring and its width

Layout from `make layout`; DRC, LVS and PCE from
`signoff run signoff/rectifier.toml`; stress and chain from `signoff sim
signoff/nanoharvest.toml`, whose rectifier is the extracted layout (C only)
and whose other blocks are schematics; no mismatch.

## A thyristor path through the deep n-well (mended)

- **Seen.** The stage-3 PMOS n-wells were the deep n-well's ring (body
  VRECT), so that LVS saw the ring's net. Their p+ drains at X3 swing
  0.2-0.5 V above VRECT on every carrier peak, and at 85 C a p+/n-well
  junction conducts from about 0.4 V. With the isolated p-wells of stages
  2 and 3 (S1, S2) and their NMOS n+ in the same deep n-well, that is a
  p+/n-well/p-well/n+ path. The models and a C-only extraction do not show it.
- **Fix.** The stage-3 PMOS moved to a row of their own above the deep
  n-well (row C, y 28 um), each in its own n-well on VRECT (source and
  body, as before) and inside a p+ substrate ring on VSS, 0.6 um outside
  the n-well, strapped to the VSS bus. The deep n-well now covers the
  stage-2 and stage-3 NMOS only (x within 18.6 um of the RF axis), 4.6 um
  below the PMOS n-wells (nwell.7 asks 4.5 um), and keeps the kit's n+ tap
  ring, strapped to VRECT by two mirror-image straps at x = -8.4 and
  8.4 um. The coupling caps moved up 8.1 um to make room.
- **The ring's net.** The ring is now no device's body, so LVS cannot see
  its net. `make dnw-net` (layout/dnw_net.py, run by `make signoff`, so by
  `make test`, before signoff) flattens build/layout/rectifier.gds in
  Magic, extracts it with the kit's technology, and reads from the .ext
  which nets hold deep n-well area (the dnwell resistance class). It fails
  when that is not VRECT alone, when no deep n-well is found, and when the
  layout, PDK_ROOT or Magic's output is missing. About 1 s.
- **The fault.** tests/faults/dnw_ring_strap.patch straps the ring to S2.
  LVS still matches under it, and DRC is clean (both run by hand on a
  patched copy); `make dnw-net` prints "FAIL dnw_net: the deep n-well's net
  is S2, not VRECT". The [[fault]] in signoff/rectifier.toml runs that
  command, and signoff's faults check passed: "the command exited with 2
  and printed 'not VRECT'". The ring straps left the RF axis because
  there a strap to S2 crossed VRECT's drop to its storage and joined S2 to
  VRECT, which LVS caught for a reason unrelated to the ring; VRECT's drop
  now has its own via landing.

## Width

The S1 and S2 storage caps were 60 x 27 um and set the width. They are
now 57 x 28.4 um (1618.8 against 1620 um2, -0.07 %; schematic changed to
match), centred at x = -68.5 and 68.5 um with their inner edges where
they were. The layout is 197.3 x 196.2 um (it was 203.3 x 188.1 um),
38714 um2.

## Figures after the change

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| pce_extracted (at least 15 %) | 63.30 % | 61.27 % | 55.50 % |
| rectifier_stress, +3 dBm (at most 1.95 V) | 1.853 V | 1.855 V | 1.845 V |
| rectifier_stress, +6 dBm | 1.857 V | 1.858 V | 1.849 V |

The previous layout, built from the parent commit in a scratch copy and
run the same way, gave pce_extracted 63.57, 61.57 and 55.75 %: the longer
X3 wiring to row C costs 0.25-0.30 points.

DRC: no errors (KLayout deck and Magic's full rules); LVS: match;
`signoff run signoff/rectifier.toml`: SIGNOFF PASS (lock, pex, lvs, drc,
spec, faults), about 1 minute. Chain at tt: VOUT 0.163 % off 1.20 V, VRECT
at most 1.853 V, both rows met (previous layout: 0.161 %, 1.853 V). VRECT's
slope over the last cycles read +0.0051 V/us, and +0.0044 V/us with the
previous layout, so it did not come with this change.

## Open

- The guard ring is a layout measure: no check here simulates the
  thyristor path or proves the ring sufficient. It is li only (as the kit
  draws its deep n-well taps), with one strap to the VSS bus a ring.
- The stress rows hold on the extracted layout at the clamp; the carrier
  onset from zero (`make onset-stress`) was not rerun on this layout.
