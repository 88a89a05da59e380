# UsableLadder specification: the one source of every limit, corner and supply.
# A limit here never changes. Rows marked binding gate CI; stretch rows are measured and
# printed and gate nothing.
kit: ihp-sg13g2
temperature_c: 27

corners:            # each a pair of library sections: cornerMOSlv.lib + cornerRES.lib
  tt: {mos: mos_tt, res: res_typ}
  ss: {mos: mos_ss, res: res_wcs}
  ff: {mos: mos_ff, res: res_bcs}

supplies_v: [1.08, 1.32]      # VDD and VREFP - VREFN both equal the supply in the benches

monte_carlo:
  ci:   {samples: 4, corner: tt, supply_v: 1.08, netlist: schematic, seed: 20261217}
  # later: 40-sample and 500-sample runs (on the unmet list until built)
  planned: [40, 500]

taps_binding: 256
taps_stretch: [16, 64]

definitions:
  taps: "t0..t(N-1), read at the channel outputs OUT0..OUT3 with the address set to k"
  lsb: "LSB = (V(t(N-1)) - V(t0)) / (N-1)"
  inl: "INL_k = (V(tk) - V(t0))/LSB - k; figure = worst |INL_k| over k (endpoint fit)"
  dnl: "DNL_k = (V(t(k+1)) - V(tk))/LSB - 1; figure = worst |DNL_k| over k"
  ladder_current: "DC current from the VREFP source through the string"
  area: "bounding box of the whole instance's GDS: guard ring, dummies, decode trees and routing included"
  channel_to_channel: "worst over k of the spread of V(OUTc) between channels c at address k, in LSB"
  tap_recovery: "time after a kickback charge step on OUTc until the tap is back within 0.5 LSB"

# rows: name, quantity, sense (max: value <= limit; min: value >= limit), limit, unit
rows:
  - {id: dnl,      quantity: worst |DNL|,            sense: max, limit: 0.25,  unit: LSB}
  - {id: inl,      quantity: worst |INL|,            sense: max, limit: 0.5,   unit: LSB}
  - {id: recovery, quantity: tap recovery to 0.5 LSB after kickback, sense: max, limit: 8.0, unit: ns}
  - {id: c2c,      quantity: channel-to-channel level difference, sense: max, limit: 0.1, unit: LSB}
  - {id: current,  quantity: ladder current,         sense: max, limit: 400.0, unit: uA}
  - {id: area,     quantity: area,                   sense: max, limit: 0.05,  unit: mm2}

# binding: the six rows at 256 taps, 1.08 V, every CI sample and corner
binding:
  taps: 256
  supply_v: 1.08
  rows: [dnl, inl, recovery, c2c, current, area]

# stretch: the same rows at 16 and 64 taps, and at 1.32 V (measured, printed, gating nothing)
stretch:
  - {taps: 16,  supplies_v: [1.08, 1.32]}
  - {taps: 64,  supplies_v: [1.08, 1.32]}
  - {taps: 256, supplies_v: [1.32]}

extraction:
  tool: magic
  corners: [typical]     # Magic's one RC set from the kit's tech file
