# Every part of the specification that must exist, and how ladder.unmet judges it from results.
# The unmet list is computed from this file and the results in build/; nothing here is a verdict.
#   signoff: build/ladder<taps>/results/{drc,drc_wrap,lvs,lvs_wrap,pex,bench,kickback,c2c,accuracy,speccheck}.json all clean
#   file:    a file in the repository exists
#   result:  a JSON result file of this build (its path under build/) exists and says ok: true;
#            `record:` may name a file committed under reports/ that holds a run made outside
#            this build: printed beside the item, never counted (ladder.unmet refuses a result
#            path outside build/)
#   samples: the specification's Monte Carlo set `set` (spec/ladder.yaml monte_carlo) at `taps`:
#            every sample ran, status ok, in build/ladder<taps>/results/{bench,kickback,c2c}.json
#   reference: a hand-written reference netlist under tests/cases exists and a test reads it
#   fault:   build/faults/<id>.json exists and says caught: true
#   review:  an open finding of a review (e.g. a mutant no test kills); listed until it leaves this file
#   arch:    build/ladder<taps>/design.json says the flow's default design is the item's arch
# Sections: sizes, benches, views, cells, faults, review; any other key is refused (a misspelt
# section would drop its items from the list without a word).
# Binding rows are taken from spec/ladder.yaml (binding:) and judged from the 256-tap speccheck.
sizes:
  - {id: size16,  what: "16-tap ladder signed off (DRC, LVS, wrapper LVS, LEF check, extraction, benches)", check: signoff, taps: 16}
  - {id: size64,  what: "64-tap ladder signed off", check: signoff, taps: 64}
  - {id: size256, what: "256-tap ladder signed off, laid out whole", check: signoff, taps: 256}
benches:
  - {id: kickback, what: "kickback / tap-recovery bench (transient), built and run by CI at 16 taps (the 256-tap figures are the binding rows)", check: result, path: "build/ladder16/results/kickback.json"}
  - {id: c2c,      what: "channel-to-channel bench under kickback (transient, four channels sampling in turn; the DC sweep's static spread is not this figure), built and run by CI at 16 taps", check: result, path: "build/ladder16/results/c2c.json"}
  - {id: mc40_ci,  what: "the specification's CI Monte Carlo: 40 samples (spec monte_carlo.ci) of the 256-tap ladder at tt, 1.08 V, schematic, the tap DC, kickback and c2c benches of every sample run by CI, the binding rows judged in every sample", check: samples, taps: 256, set: ci, record: "reports/tree2_256_mc40.json"}
  - {id: mc500,    what: "500-sample Monte Carlo", check: result, path: "build/ladder256/results/mc500.json"}
  - {id: tapdc256_tree2, what: "the tap DC bench of the chosen design (arch tree2) at 256 taps, every corner at 1.08 V, schematic: every channel's level at every address (the staircase, benches/tapdc_stair.spice), its second reader within 0.01 LSB (make tree2-256)", check: result, path: "build/tree2_bench/ladder256/results/bench.json", record: "reports/tapdc256.json"}
views:
  - {id: sizing,   what: "sizing as code (ladder/sizing_rules.py; reports/sizing.md)", check: file, path: ladder/sizing_rules.py}
  - {id: tree2_ladder16,  what: "the chosen design (arch tree2) laid out whole at 16 taps and signed off: DRC of the ladder and its wrapper (full deck but density), LVS of both without internal labels, guard ring, area cross-check, LEF check (make tree2-signoff)", check: result, path: "build/tree2/ladder16/results/signoff.json"}
  - {id: tree2_ladder64,  what: "the chosen design laid out whole at 64 taps and signed off", check: result, path: "build/tree2/ladder64/results/signoff.json"}
  - {id: tree2_ladder256, what: "the chosen design laid out whole at 256 taps and signed off", check: result, path: "build/tree2/ladder256/results/signoff.json"}
  - {id: tree2_pex16,     what: "the chosen design's 16-tap ladder extracted (Magic R and C) with its DC operating point within 5 mV / 2 % of the schematic's (make tree2-pex16); on 2026-12-18 the ladder current came out 31 % under the schematic's: the folded segments' head contacts and straps, which the schematic's three parallel fingers do not hold (README)", check: result, path: "build/tree2/ladder16/results/pex.json"}
  - {id: tree2_default,   what: "the chosen design (arch tree2) the default design of the flow: the 16-tap ladder that make compiles, extracts and benches (today the binary design's)", check: arch, taps: 16, arch: tree2}
  - {id: interleaved_drawn, what: "the second segment order (interleaved, ladder.floorplan) drawn by the tiler (today only its positions, in the gradient bench)", check: file, path: ladder/tiles/interleaved.py}
  - {id: datasheet256, what: "the 256-tap datasheet (pin table, address map, span and LSB, specification table, Monte Carlo histograms, INL/DNL against code, kickback waveform at ss, layout picture; make datasheet TAPS=256)", check: file, path: datasheet/ladder256.md}
  - {id: datasheet16,  what: "the 16-tap datasheet of the flow's size, regenerated by make", check: file, path: datasheet/ladder16.md}
  - {id: model,    what: "numpy four-channel behavioural model", check: file, path: ladder/model.py}
  - {id: porting,  what: "PORTING.md", check: file, path: PORTING.md}
  - {id: refnet64, what: "tiler test: a compiled 64-tap netlist compared with a hand-written reference netlist in tests/cases (specification's acceptance; only the 16-tap binary one, tests/cases/ladder16_reference.spice, exists)", check: reference, path: "tests/cases/ladder64_reference.spice"}
  - {id: refnet16_tree2, what: "tiler test: the chosen design's (arch tree2) compiled 16-tap netlist compared with a hand-written reference netlist in tests/cases", check: reference, path: "tests/cases/ladder16_tree2_reference.spice"}
  - {id: kpex,     what: "klayout-pex extraction trial", check: result, path: "build/ladder16/results/kpex.json"}
cells:
  - {id: mdac,     what: "MDAC stage", check: file, path: ladder/mdac.py}
  - {id: r2r,      what: "R-2R variant", check: file, path: ladder/r2r.py}
faults:
  - {id: lvs_wl_past_tol,   what: "LVS fails on one device's L just past the deck's tolerance", check: fault}
  - {id: lvs_port_swap,     what: "LVS (wrapper) fails on two ports swapped in the .SUBCKT line", check: fault}
  - {id: lvs_tap_short,     what: "LVS fails on two adjacent taps shorted in the GDS", check: fault}
  - {id: lvs_net_open,      what: "LVS fails on one net opened in the GDS", check: fault}
  - {id: drc_spacing_cut,   what: "DRC fails on one spacing cut just past its rule", check: fault}
  - {id: dnl_segment_2x,    what: "the DNL row fails on one rppd segment doubled in length", check: fault}
  - {id: key_device_size,   what: "LVS fails on a key device mis-sized in the layout", check: fault}
  # two faults of the specification's acceptance: the half switch on the chosen design (whose
  # recovery row passes, so that halving the switch is what fails it) and the guard ring removed
  # (the project's own guard-ring rule check, ladder/guardring.py, tests/test_guardring.py)
  - {id: recovery_tap_switch_half, what: "the tap-switch width halved fails the recovery row at ss, 1.08 V", check: fault}
  - {id: guard_ring_removed, what: "a guard ring removed fails a layout rule check that the project writes", check: fault}
  # the LEF's OBS on the first metal layer only (shared/cases/c-lefobs, tests/test_lefcheck.py)
  - {id: lef_obs_first_metal_only, what: "the LEF's OBS on the first metal layer only fails the LEF check (ladder.lefcheck) at 16 taps, binary and tree2", check: fault}
  # the LEF's pins traded, the GDS unchanged (shared/cases/c-lefpins; tests/patches/lef_*_swapped.patch;
  # tests/test_lefcheck.py): the LEF check's pins term must name exactly the two pins
  - {id: lef_vref_pins_swapped, what: "PIN VREFN and PIN VREFP traded in the LEF fail the LEF check (ladder.lefcheck, pins term) on VREFN and VREFP alone at 16 taps, binary and tree2, and 256 taps, tree2", check: fault}
  - {id: lef_sel_bits_swapped, what: "PIN SEL0_0 and PIN SEL0_1 (two select bits of one channel) traded in the LEF fail the LEF check on those two alone at 16 taps, tree2", check: fault}
  - {id: lef_out_pins_swapped, what: "PIN OUT0 and PIN OUT1 traded in the LEF fail the LEF check on those two alone at 16 taps, tree2", check: fault}
  # the fixed list of faults on the chosen design's whole ladder (tests/test_tree2_ladder_faults.py)
  - {id: t2_lvs_wl_past_tol_256, what: "LVS of the whole tree2 ladder at 256 taps fails on one device's size just past the tolerance (rppd L of RS100, level-1 nmos W of MTN1_2_100; factor 1 + 1.5e-6) and still matches just inside (1 + 0.5e-6)", check: fault}
  - {id: t2_lvs_port_swap_256,   what: "LVS of ladder256_wrap (tree2) fails on two ports swapped in the ladder's .SUBCKT line (VREFP/VREFN, OUT0/OUT1, SEL2_3/VDD; caught by position); the clean wrapper matches", check: fault}
  - {id: t2_lvs_tap_short,       what: "LVS of the whole tree2 ladder at 16 taps fails on tap lines T3 and T7 shorted by a Metal3 bridge that touches those two Metal3 shapes alone", check: fault}
  - {id: t2_lvs_net_open,        what: "LVS of the whole tree2 ladder at 16 taps fails on tap line T3 (Metal3) cut between its switches", check: fault}
  - {id: t2_drc_spacing_cut,     what: "DRC of the whole tree2 ladder at 16 taps fails M1.b on a Metal1 box 0.175 um from the outermost Metal1; the control at 0.18 um is clean", check: fault}
  - {id: t2_key_device_size,     what: "LVS of the whole tree2 ladder at 16 taps fails on level-1 switch nmos MTN1_0_3 drawn 1.5 times as wide in the layout only (extracted W 3 um against 2 um)", check: fault}
  - {id: t2_lvs_wrong_label,     what: "LVS of the whole tree2 ladder at 16 taps fails on tap line T3 labelled T5, and matches with it labelled T3", check: fault}
  - {id: t2_dnl_segment_2x,      what: "the DNL row of the tree2 ladder at 16 taps fails on every run with segment RS7 doubled in length in a copy of the simulation netlist (0.56..0.60 LSB, the kit formula's figure)", check: fault}
# Open findings of reviews. Mutation draw of 2026-12-17, seed 5151 (`.venv/bin/python tests/mutants.py
# --seed 5151`, 40 mutants over measure, speccheck, unmet, drc, lvs, benchrun, weighted to decisions):
# 35 of 40 killed; m04, m09, m15 and m37 then got killing tests; m10 stays here.
review:
  - {id: mutant_5151_m10, what: "mutant m10 (seed 5151) survives: speccheck.area_lines' `if row is None: return []` forced false. Equivalent while spec/ladder.yaml holds an area row (pinned by test_spec_corner_pairs_are_the_issue_pairs); without one the mutant crashes and ladder.unmet exits 1 (the binding row area has no spec row), so it cannot pass a wrong verdict", check: review}
