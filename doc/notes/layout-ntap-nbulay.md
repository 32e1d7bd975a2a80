# divider layout: the header's n-well tie failed NBL.b

2026-12-22, drawn divider, DRC only.

- Seen: the kit's KLayout deck gave one NBL.b error (nBuLay space or notch under 1.5 um) beside
  the divider's PMOS header (`signoff run signoff/kosdip_core.toml --only drc,lvs`, first layout).
- Cause: an ntap1 draws its own nBuLay, 0.24 um around its active area. The deck also grows
  nBuLay under every n-well wider than about 3 um (the well shrunk by 1 um), and the header's
  well (sg13_hv_pmos w=10u ng=2, with its gate contact) is wider than that. The tie sat 0.6 um
  from the header, so the two nBuLay shapes stood less than 1.5 um apart.
- Change: the tie moved 2.6 um to the left of the header, joined to it by a strip of n-well
  1.48 um high, too narrow for the deck to grow nBuLay in. In the bandgap, whose PMOS rows sit
  in one wide well, every tie is placed at least 1.3 um inside the well's edge, so that its
  nBuLay lies inside the grown one and merges with it.
- Result: DRC clean on both cells (`signoff run signoff/kosdip_core.toml` at commit 72c66bb).
