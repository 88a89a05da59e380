# UsableLadder specification: the one source of every limit, corner and supply.
# A limit here never changes. Rows marked binding gate CI; stretch rows are measured and
# printed and gate nothing.
kit: ihp-sg13g2
temperature_c: 27

corners:            # each a pair of library sections: cornerMOSlv.lib + cornerRES.lib
  tt: {mos: mos_tt, res: res_typ}
  ss: {mos: mos_ss, res: res_wcs}
  ff: {mos: mos_ff, res: res_bcs}

supplies_v: [1.08, 1.32]      # VDD (the logic rail: the select inputs swing 0..VDD) in the benches

# The reference span: a design parameter, not a limit. The VREFN and VREFP the benches apply, one
# entry per supply of supplies_v (chosen by ladder/sizing_rules.py, see reports/sizing.md);
# 0 <= vrefn_v < vrefp_v <= supply_v. ladder.benchrun.reference() reads it and refuses a missing
# section, a supply without its entry (or with two), and a span outside these bounds; every
# level of the benches that follows the reference (the string's ends, the kickback precharge
# levels, the nodesets, the reduced model's ends) comes from here, and each result record
# carries the vrefn_v / vrefp_v it ran at.
# The span near VSS is the sizing code's choice (reports/sizing.md, "The chosen design"): the
# same at both supplies.
reference:
  - {supply_v: 1.08, vrefn_v: 0.0, vrefp_v: 0.2}
  - {supply_v: 1.32, vrefn_v: 0.0, vrefp_v: 0.2}

monte_carlo:
  # the specification: "CI runs 40 samples; a make target runs 500 and reports yield"; the binding
  # rows hold in every CI sample (at the binding size; the unmet list holds the set until CI runs it)
  ci:   {samples: 40, corner: tt, supply_v: 1.08, netlist: schematic, seed: 20261217}
  # the 40-sample run of the chosen 256-tap design (make tree2-256-mc; README "Sizing")
  mc40: {samples: 40, corner: tt, supply_v: 1.08, netlist: schematic, seed: 20261217}
  # later: the 500-sample run (on the unmet list until built)
  planned: [500]

taps_binding: 256
taps_stretch: [16, 64]

definitions:
  taps: "t0..t(N-1), read at the channel outputs OUT0..OUT3 with the address set to k"
  lsb: "LSB = (V(t(N-1)) - V(t0)) / (N-1)"
  inl: "INL_k = (V(tk) - V(t0))/LSB - k; figure = worst |INL_k| over k (endpoint fit)"
  dnl: "DNL_k = (V(t(k+1)) - V(tk))/LSB - 1; figure = worst |DNL_k| over k"
  ladder_current: "DC current from the VREFP source through the string"
  area: "bounding box of the whole instance's GDS: guard ring, dummies, decode trees and routing included"
  channel_to_channel: "dynamic (the c2c row): all four channels select the same tap in successive phases, each sampling capacitor precharged to a different level; the figure is the spread (max - min) of the four channels' sampling-capacitor voltages at the end of each one's phase, in LSB, worst over the addresses tested"
  channel_to_channel_static: "reported as its own line, not the c2c row: worst over k of the spread of the DC V(OUTc) between channels c at address k, in LSB"
  timing: "aggregate rate 85 MS/s, T = 1/(85 MHz); channel c (0..3) starts its reference phase at c*T, every 4T, and holds the ladder for 2T (its amplification phase, when the sub-DAC level drives the sampling capacitor). From the prototype of 'A High-Speed Parallel Pipeline A/D Converter Technique in CMOS' (Chapter 8, Prototype Chip; Section 7.2 for the clock phases)"
  load: "one 0.5 pF sampling capacitor per channel, connected to OUTc during the channel's phase (bench elements; the block under test keeps no ideal element)"
  kickback_event: "at the start of channel c's phase its address changes to a new tap and its capacitor, still holding the far end of the span from its previous phase (the worst charge), is connected through the channel's tree"
  tap_recovery: "time from the event until BOTH the voltage delivered on the sampling capacitor of OUTc is within 0.5 LSB of that tap's DC value (the DC op of the same netlist, corner and sample) AND every string tap is back within 0.5 LSB of its DC value, staying there until the next event (T later); the two times are recorded separately; the row takes the later, worst over events, channels and addresses. Not back by the next event: a failing figure '> window' with the deviation left at the window's end"
  events: "a fixed list (kickback: below) covering mid-string taps (largest Thevenin resistance), the two ends (largest swing), neighbouring taps on different channels, and each channel moving while another holds; the same list at every tap count, scaled to N"

# Kickback benches (benches/kickback.spice), the numbers of the definitions above. Event lists:
# [channel, tap, precharge]; tap as an expression of N (N/2, N/2-1, 0, N-1, N/4, 3N/4, ...);
# precharge "far" = the end of the span farthest from the tap (VREFN for taps k >= (N-1)/2,
# VREFP below), or a fraction f of the span: VREFN + f*(VREFP - VREFN) (0 = VREFN, 1 = VREFP;
# VREFN and VREFP from reference: above, per supply). Events follow each other T
# apart, channel by channel in the order listed. "short" is the form CI runs (the fewest events
# that still cover the list); "full" is behind `make kickback-full`.
kickback:
  rate_msps: 85
  channels: 4
  period_T: 4          # a channel's phases start every 4T
  hold_T: 2            # and hold the ladder for 2T
  load_pf: 0.5
  band_lsb: 0.5
  window_T: 1          # an event's window: to the next event
  lead_ns: 1.0         # the first event comes 1 ns after the DC op
  edge_ps: 50          # address and bench-switch edges
  recovery:
    short:             # mid tap; its neighbour on another channel while ch0 holds; both ends
      - [0, N/2, far]
      - [1, N/2-1, far]
      - [2, 0, far]
      - [3, N-1, far]
    full:              # every channel takes every event of the short list
      - [0, N/2, far]
      - [1, N/2-1, far]
      - [2, 0, far]
      - [3, N-1, far]
      - [0, N-1, far]
      - [1, N/2, far]
      - [2, N/2-1, far]
      - [3, 0, far]
      - [0, 0, far]
      - [1, N-1, far]
      - [2, N/2, far]
      - [3, N/2-1, far]
      - [0, N/2-1, far]
      - [1, 0, far]
      - [2, N-1, far]
      - [3, N/2, far]
  c2c:
    short:             # mid tap, the four channels in turn, precharged to 0, 1, 1/4, 3/4 of the span
      - [0, N/2, 0]
      - [1, N/2, 1]
      - [2, N/2, 0.25]
      - [3, N/2, 0.75]
    full:
      - [0, N/2, 0]
      - [1, N/2, 1]
      - [2, N/2, 0.25]
      - [3, N/2, 0.75]
      - [0, N/4, 1]
      - [1, N/4, 0]
      - [2, N/4, 0.75]
      - [3, N/4, 0.25]
      - [0, 3N/4, 0]
      - [1, 3N/4, 1]
      - [2, 3N/4, 0.25]
      - [3, 3N/4, 0.75]
      - [0, 0, 1]
      - [1, 0, 0.5]
      - [2, 0, 0.25]
      - [3, 0, 0.75]
      - [0, N-1, 0]
      - [1, N-1, 0.5]
      - [2, N-1, 0.25]
      - [3, N-1, 0.75]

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

# CI: the specification's "CI ends within 60 minutes": .ci/run (through .ci/budget) fails a run
# that took longer, counted from its first line to its last
ci:
  budget_min: 60
