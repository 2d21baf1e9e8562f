# Comparator configuration: the drawn core alone

signoff/arbwake_comparator.toml lists arbwake_comparator as its only cell, with the GDS that `make layout` writes. The comparator benches still bias the core from the reference's schematic, because no ideal source may stand in for the reference, but the reference reaches them as a plain subcircuit file and not as a listed cell. A listed cell without a layout keeps signoff from judging any row on the extracted core ('arbwake_reference has no layout yet'), so the earlier configuration, which listed both cells, left the comparator's rows pending although every run already simulated Magic's extraction.

## The reference's subcircuit

xschem writes a top cell's `.subckt` and `.ends` as comments (`**.subckt`, `**.ends`). The Makefile's rule for build/netlist/arbwake_reference_live.spice copies build/netlist/arbwake_reference.spice with those two lines made live and its closing `.end` dropped, since an `.end` in an included file would end the deck there. The rule fails when the copy holds no live `.subckt arbwake_reference` and `.ends`. The file is part of `make netlists`, so `make check` writes it before `signoff run`.

benches/comparator_offset.sp and benches/comparator_timing.sp include it with their own `.include ../build/netlist/arbwake_reference_live.spice`, which signoff inlines into each run's deck beside the extracted core (cells.spice). benches/crossings_comparator.toml includes the comparator configuration and follows it.

## What is judged

With the core listed alone, signoff reports "Extracted netlists" and judges the comparator's rows on Magic's extraction. The `signoff run` of commit fba3518 (extracted core, schematic reference) met the four timing rows at every corner:

| Row | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| phase_gap | 8.53 ns | 11.61 ns | 6.87 ns | at least 2 ns |
| auto_zero_time_constant | 0.140 us | 0.206 us | 0.109 us | at most 2.5 us |
| switch_injection | +49.5 uV | +166.3 uV | -95.7 uV | within 300 uV |
| phase2_droop | +6.0 uV | +0.9 uV | +49.0 uV | within 100 uV |

drc, lvs, pex and the layout fault passed in the same run. comparator_offset is judged there too. Its runs that stop void the row (comparator-offset-reference-nodes.md, signoff/pending).
