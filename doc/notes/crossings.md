# Block benches at the crossings

The three corners of signoff pair slow transistors with the cold end and fast transistors with the hot end,
and move the passives with the transistors. The crossings below take the other combinations that the
specification's ranges of 1.62 V to 1.98 V and -40 C to 85 C allow. The shortest bench of each block is run
once at each crossing, outside CI.

| Crossing | Process | vdd | Temperature | Passives | Reached from a corner of signoff by |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | res and cap high | ss_cold with at = {temp = 85} |
| ff_cold | ff | 1.98 V | -40 C | res and cap low | ff_hot with at = {temp = -40} |
| ff_hot_1v62 | ff | 1.62 V | 85 C | res and cap low | ff_hot with at = {vdd = 1.62} |
| ss_cold_rc_low | ss | 1.62 V | -40 C | res and cap low | none |
| ff_hot_rc_high | ff | 1.98 V | 85 C | res and cap high | none |

Every crossing sets vref = 1.0 V. The key `at` of a row sets only vdd, the temperature and deck parameters.
In a trial configuration, a startup row with at = {res = "low"} was taken as a deck parameter named res,
and `signoff sim` stopped with "the deck of bench startup never uses {res}". The two crossings of passives
against transistors therefore need corners of their own.

## Benches

| Block | Bench | Figures judged | Requirement |
|---|---|---|---|
| bias | startup | settle_us | at most 20 us, the specification's |
| integrator | ota_pm | pm_deg | at least 60 deg, the specification's |
| comparator | comparator | delay_ns, hysteresis_low_mv, hysteresis_high_mv | delay at most 100 ns at 10 mV overdrive, hysteresis 1% to 2% of Q/Cf (architecture budgets, no row) |
| packet | recharge | recharge_ppm | at most 100 ppm (row recharge) |
| phase logic | phases | gaps, widths, idle_moves | gaps at least 2 ns, phases at least 450 ns, no idle clock with a move (rows of signoff/culmen_count.toml) |
| whole circuit | convert over 64 clocks | count_err | at most 1 count (row convert_tt) |

The convert bench runs as `python3 benches/convert.py --clocks 64`, on the cells bias, core, comparator and
ctrl_phase, like the convert bench of signoff/culmen_count.toml but with a quarter of its window.

## Running

`make crossings` builds the logic netlist, and tools/crossings.py then writes build/crossings/crossings.toml
and runs `signoff sim` on it for each bench at each crossing, one thread a run and at most CROSSING_JOBS
runs at once (4 unless set). Each run has its own folder build/crossings/BENCH-CORNER, and its output is kept
in build/crossings/logs. The table is printed and written to build/crossings/table.md. A run that exits
with an error or prints no figure shows as FAILED or NO FIGURE in every cell of its bench, and a missing
figure of a run that did print shows as NO FIGURE. The target exits non-zero if any run failed or any row
was not met. `make test` does not run it.

The configuration takes kind, kit and the reason for no Liberty from the locked limits, and the spice
options, cells and benches from signoff/culmen_count.toml. `signoff validate` needs kind, kit and a name for
each corner, and requires no rows. The locked limits are not included. Included files add up, so they would
bring back tt, ss_cold and ff_hot and the rows still pending, such as model_agree on the convert bench,
which prints no model_diff yet. Instead the rows on these benches are copied from both files without their
corner lists, leaving out the rows on the pending list, so that signoff itself judges each figure at each
crossing. The comparator has no row, and its figures are judged below against the architecture's budgets.

## Results

Run with `make crossings CROSSING_JOBS=6` at commit 1341178 (Gear steps), after the phase logic was gated, the dump request
gated by the enable and a late clock alone, the repeated analog units written with m and mult, and the comparator's hysteresis
steered. Figures carry the verdict of their row where there is one. Q/Cf is 1/cf_over_q from the convert bench
at the same crossing, and the comparator deck takes its own from one dump of the core.

| Figure | Row | ss_hot | ff_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| convert (run) |  | ran | ran | ran | ran | ran |
| convert.vth |  | 0.80473 | 0.80401 | 0.79652 | 0.83584 | 0.77146 |
| convert.q_fc |  | 74.205 | 56.427 | 56.562 | 56.343 | 74.296 |
| convert.cf_over_q |  | 6.0565 | 6.1468 | 6.1526 | 6.1872 | 6.0258 |
| convert.packet_vint_min |  | 0.72213 | 0.72271 | 0.71521 | 0.75486 | 0.68862 |
| convert.packet_vint_max |  | 0.90641 | 0.92219 | 0.90605 | 0.93975 | 0.88381 |
| convert.vref_charge_fc |  | 74.108 | 56.288 | 56.469 | 56.226 | 74.204 |
| convert.vref_difference_pct |  | -0.131 | -0.2475 | -0.1644 | -0.2077 | -0.1238 |
| convert.count |  | 17 | 23 | 23 | 23 | 17 |
| convert.ideal_count |  | 17.249 | 22.684 | 22.63 | 22.718 | 17.228 |
| convert.count_err | <= 1 | 0.24941 met | 0.31601 met | 0.36984 met | 0.28215 met | 0.22834 met |
| convert.residue |  | 0.24956 | -0.30678 | -0.36544 | -0.27989 | 0.23409 |
| convert.reading |  | 17.25 | 22.693 | 22.635 | 22.72 | 17.234 |
| convert.x_start |  | -0.23947 | -0.15274 | -0.15552 | -0.15401 | -0.23817 |
| convert.x_end |  | 0.010087 | -0.45953 | -0.52096 | -0.4339 | -0.004079 |
| phases (run) |  | ran | ran | ran | ran | ran |
| phases.gap_phi1_dump_ns | >= 2 | 3.41 met | 2.3 met | 3.838 met | 2.97 met | 2.59 met |
| phases.gap_guard_dump_ns | >= 2 | 3.203 met | 2.25 met | 3.757 met | 2.818 met | 2.53 met |
| phases.phi1_min_ns | >= 450 | 494.76 met | 496.67 met | 494.33 met | 495.38 met | 496.2 met |
| phases.dump_min_ns | >= 450 | 496.13 met | 497.08 met | 495.59 met | 496.35 met | 496.88 met |
| phases.idle_moves | <= 0 | 0 met | 0 met | 0 met | 0 met | 0 met |
| phases.dump_clocks |  | 8 | 8 | 8 | 8 | 8 |
| recharge (run) |  | ran | ran | ran | ran | ran |
| recharge.dumps_after_dump |  | 3 | 7 | 7 | 6 | 3 |
| recharge.dumps_after_idle |  | 6 | 2 | 2 | 3 | 6 |
| recharge.recharge_ppm | <= 100 | 1 met | 5 met | 3.7857 met | 1 met | 1 met |
| comparator (run) |  | ran | ran | ran | ran | ran |
| comparator.vth_v |  | 0.80473 | 0.80401 | 0.79652 | 0.83584 | 0.77146 |
| comparator.packet_step_v |  | 0.16532 | 0.163 | 0.16272 | 0.16187 | 0.16603 |
| comparator.coarse_crossings |  | 4 | 4 | 4 | 4 | 4 |
| comparator.fine_crossings |  | 4 | 4 | 4 | 4 | 4 |
| comparator.hysteresis_low_mv |  | 2.6832 | 1.9867 | 3.3766 | 2.0465 | 2.8523 |
| comparator.hysteresis_high_mv |  | 2.624 | 1.905 | 3.321 | 1.769 | 2.826 |
| comparator.hysteresis_low_pct | >= 1 and <= 2 | 1.623 met | 1.2188 met | 2.0751 MISSED | 1.2643 met | 1.718 met |
| comparator.hysteresis_high_pct | >= 1 and <= 2 | 1.5872 met | 1.1687 met | 2.041 MISSED | 1.0929 met | 1.7021 met |
| comparator.delay_rise_low_ns |  | 32.956 | 26.151 | 21.592 | 33.386 | 26.984 |
| comparator.delay_fall_low_ns |  | 34.26 | 28.23 | 24.37 | 36.92 | 31.87 |
| comparator.delay_rise_high_ns |  | 30.834 | 22.291 | 22.922 | 29.218 | 29.953 |
| comparator.delay_fall_high_ns |  | 31.08 | 23.12 | 22.75 | 32.12 | 29.58 |
| comparator.delay_ns | <= 100 | 34.26 met | 28.23 met | 24.37 met | 36.92 met | 31.87 met |
| ota_pm (run) |  | ran | ran | ran | ran | ran |
| ota_pm.vint_dump_v |  | 0.80449 | 0.80386 | 0.79633 | 0.83564 | 0.77127 |
| ota_pm.vint_hold_v |  | 0.80449 | 0.80386 | 0.79633 | 0.83564 | 0.77127 |
| ota_pm.vth_v |  | 0.80473 | 0.80401 | 0.79652 | 0.83584 | 0.77146 |
| ota_pm.offset_dump_uv |  | -238.22 | -144.14 | -185.65 | -202.18 | -186.6 |
| ota_pm.offset_hold_uv |  | -238.29 | -144.18 | -186.15 | -202.21 | -187.27 |
| ota_pm.pm_dump_deg |  | 79.87 | 76.78 | 79.9 | 76.99 | 79.6 |
| ota_pm.unity_gain_dump_mhz |  | 5.8753 | 9.8836 | 7.7904 | 8.7424 | 6.5548 |
| ota_pm.loop_gain_dump_db |  | 65.33 | 66.76 | 64.02 | 65.15 | 66.19 |
| ota_pm.ota_gain_dump_db |  | 78.22 | 79.99 | 78.24 | 78.77 | 79.09 |
| ota_pm.pm_hold_deg |  | 79.24 | 76.03 | 79.38 | 76.31 | 78.93 |
| ota_pm.unity_gain_hold_mhz |  | 6.1947 | 10.395 | 8.1485 | 9.1545 | 6.942 |
| ota_pm.loop_gain_hold_db |  | 65.7 | 67.08 | 64.62 | 65.46 | 67.01 |
| ota_pm.ota_gain_hold_db |  | 78.22 | 79.99 | 78.24 | 78.77 | 79.09 |
| ota_pm.pm_deg | >= 60 | 79.24 met | 76.03 met | 79.38 met | 76.31 met | 78.93 met |
| startup (run) |  | ran | ran | ran | ran | ran |
| startup.reference_op_ua |  | 1.0301 | 1.1368 | 1.3822 | 1.0792 | 1.0629 |
| startup.reference_final_ua |  | 1.0301 | 1.1368 | 1.3822 | 1.0792 | 1.0627 |
| startup.settle_time |  | 9.2386e-06 | 9.4955e-06 | 9.2554e-06 | 9.4548e-06 | 9.3071e-06 |
| startup.settle_us | <= 20 | 9.2386 met | 9.4955 met | 9.2554 met | 9.4548 met | 9.3071 met |

| Block | Requirement | Worst crossing | Worst figure | Met |
|---|---|---|---|---|
| bias | settle_us at most 20 us, ramp from zero and after 1 us and 10 us dips | ff_cold | 9.38 us | yes |
| integrator | pm_deg at least 60 deg | ff_cold | 76.00 deg | yes |
| comparator | delay at most 100 ns | ss_cold_rc_low | 36.9 ns | yes |
| comparator | hysteresis at least 1% of Q/Cf | ss_cold_rc_low | 1.07% at vth + 0.34 V | yes |
| comparator | hysteresis at most 2% of Q/Cf | ff_hot_1v62 | 2.02% at vth - 0.34 V | no |
| packet | recharge at most 100 ppm | ff_cold | 0.62 ppm | yes |
| phase logic | gaps at least 2 ns | ff_cold | 2.25 ns (guard to dump) | yes |
| phase logic | no idle clock with a move | all | 0 | yes |
| whole circuit | count_err at most 1 | ff_hot_1v62 | 0.606 | yes |

The table above is from the run of `make crossings` on the tree of commit 570eb2f (the event form of the phase
logic, register-flip.md, and the bias start-up with supply dips, bias-startup.md), except the recharge figures,
which are from `python3 tools/crossings.py --bench recharge` after the recharge bench took chgtol=1e-16 (below).
The full table of that run follows the older one at the end of this note.

Every block works at every crossing. The comparator's hysteresis misses its band at ff, 1.62 V and 85 C,
because it rises by about 15% from 1.98 V to 1.62 V (the comparator note), and with `--at vdd=1.98` on ss_cold
it falls to 0.95%. Both cases are kept as the rows hysteresis_ff_low_supply and hysteresis_ss_high_supply of
signoff/culmen_count.toml and stand in signoff/pending, since no slice width meets both. The smallest margin
of the phase logic is the gap from guard to dump at ff_cold, 2.25 ns against 2 ns, which no corner of signoff
reaches. The phases bench sees the passives only through fixed load capacitors, so ss_cold_rc_low and
ff_hot_rc_high give the same phase figures as ss_cold and ff_hot.

A run of the convert bench at ff_cold with trapezoidal steps and KLU, before commit c4d4bfa, gave no figure because dump pulsed twice in clock 54: in one time point 21 ns after the falling edge every
logic node fell near 0 V and recovered within 1 ns. The same kind of time point later showed with Gear steps
in CI, where cmp switched within one step. register-flip.md gives the cause and the fix. With the fix and
trapezoidal steps, which the benches now use, the convert bench gave count_err 0.311 at ff_cold and 0.373 at
ff_hot_1v62 (a copy of build/crossings/crossings.toml with the options changed, at commit 1341178).

## Misses of the first run

The first run, `python3 tools/crossings.py --jobs 2` at commit ca31930, had two benches whose figures missed.
Both were faults of the decks, which are now mended, and neither was a fault of the circuit.

| Bench | Crossing | First run | Cause | Mend |
|---|---|---|---|---|
| recharge | ss_hot | 113.3 ppm | plate read at a time rounded to six digits, 0.1 ns after 10 us, on the dump edge | read at the crossing itself (note Recharge read while phi1 was still falling) |
| recharge | ff_cold | 100.6 ppm | the same | the same |
| recharge | ff_hot_rc_high | 114.8 ppm | the same | the same |
| comparator | ff_hot_rc_high | hysteresis_high_mv 0.804 | the output bounces once for about 4 ns as it trips, and the deck took the bounce as the falling trip point | last crossing on each side of the ramp, read on the source (note Comparator) |

The same two faults also showed at corners of signoff. With the old decks, recharge read 115.4 ppm at tt and
111.1 ppm at ff_hot on the circuit of commit ca31930, and the comparator read 0.817 mV at the high end at
ff_hot. With the mended deck the comparator's hysteresis at ss_cold is 1.63 mV, 0.99% of Q/Cf there, just
under the band. The comparator note gives the cause and a proposed mend of the circuit.

## Event form of the phase logic

`make crossings` on the tree of commit 570eb2f. The whole-circuit benches ran the phase logic's event form with
delays measured on the kit cells at each crossing. Its recharge figures were 1.33, 62.6, 5.22, 83.0 and 23.5 ppm
(ss_hot, ff_cold, ff_hot_1v62, ss_cold_rc_low, ff_hot_rc_high), against 0.02 ppm at ff_cold with every cell a
transistor at chgtol=1e-16 and a 1 ns step. The plate is read while the dump gate moves it by several mV/ns,
and at the default charge tolerance the reading jittered by about 0.1 mV from dump to dump whatever the step
(62.3 ppm with a 10 ns step). The recharge bench now sets chgtol=1e-16, which gave 0.28 ppm at ff_cold in 28 s
of CPU, and the run with that bench (`python3 tools/crossings.py --bench recharge`) gave 0.031, 0.276, 0.621,
0.387 and 0.121 ppm. Because figures that small looked to signoff like a missing unit prefix, the bench lists
recharge_ppm in as_printed. At ss_hot 45 nA left only one dump after a dump among the nine read.

signoff's summary line of a run stops after a few figures, and the convert bench now prints more than that, so
tools/crossings.py also reads every 'name = number' line of the run's logs. The table below was rendered that
way from the logs of the run.

| Figure | Row | ss_hot | ff_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| convert.count_err | <= 1 | 0.1396 met | 0.3356 met | 0.6060 met | 0.3299 met | 0.1314 met |
| convert.model_diff | <= 1 | 0 met | 0 met | 1 met | 0 met | 0 met |
| convert.model_reading_diff (64 clocks) |  | 0.0233 | 0.0552 | 0.0118 | 0.0570 | 0.0236 |
| phases.gap_phi1_dump_ns | >= 2 | 3.41 met | 2.3 met | 3.838 met | 2.97 met | 2.59 met |
| phases.gap_guard_dump_ns | >= 2 | 3.203 met | 2.25 met | 3.757 met | 2.818 met | 2.53 met |
| phases.idle_moves | <= 0 | 0 met | 0 met | 0 met | 0 met | 0 met |
| comparator.hysteresis_low_pct | >= 1 and <= 2 | 1.6845 met | 1.1885 met | 2.0173 MISSED | 1.2247 met | 1.7437 met |
| comparator.hysteresis_high_pct | >= 1 and <= 2 | 1.6428 met | 1.1396 met | 1.9977 met | 1.0653 met | 1.7323 met |
| comparator.delay_ns | <= 100 | 34.13 met | 28.17 met | 24.32 met | 36.89 met | 31.84 met |
| ota_pm.pm_deg | >= 60 | 78.98 met | 76.00 met | 79.36 met | 76.29 met | 78.44 met |
| startup.settle_first_us |  | 8.7618 | 9.2859 | 8.9733 | 9.1236 | 9.0418 |
| startup.settle_second_us (1 us dip) |  | 8.5957 | 9.3761 | 9.1351 | 8.902 | 9.1161 |
| startup.settle_third_us (10 us dip) |  | 8.6961 | 9.2941 | 9.0022 | 8.9668 | 9.0884 |
| startup.settle_us | <= 20 | 8.7618 met | 9.3761 met | 9.1351 met | 9.1236 met | 9.1161 met |

No register of the phase logic changed away from its clock edge in any run. The phases bench, which keeps every
cell a transistor, gave the same gaps as before. ota_pm moved by up to 0.3 degree (79.24 to 78.98 at ss_hot)
with the bias block's new start-up.

## The clamp's headroom sense

After the summing-node clamp came to wait for the OTA tail's headroom (powerup-clamp.md, Slow supply ramps),
`python3 tools/crossings.py --bench powerup_slow --bench startup` on the circuit of commit f1ab41e, with
powerup_slow in the tool's list of benches, gave:

| Figure | Row | ss_hot | ff_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| powerup_slow.sum_at_light_1ms_mv |  | 0.0798 | 0.5903 | 0.0966 | 0.0944 | 0.3888 |
| powerup_slow.vint_at_light_1ms_v |  | 0.30696 | 0.16064 | 0.31633 | 0.21251 | 0.2502 |
| powerup_slow.count_err_1ms | <= 1 | 0.046423 met | 0.1314 met | 0.054139 met | 0.049805 met | 0.076902 met |
| powerup_slow.sum_at_light_10ms_mv |  | 0.0605 | 0.6076 | 0.0811 | 0.0868 | 0.3623 |
| powerup_slow.vint_at_light_10ms_v |  | 0.32235 | 0.15952 | 0.32423 | 0.21535 | 0.25357 |
| powerup_slow.count_err_10ms | <= 1 | 0.044249 met | 0.13373 met | 0.051637 met | 0.048707 met | 0.073752 met |
| startup.settle_first_us |  | 10.823 | 10.13 | 9.4824 | 10.755 | 10.185 |
| startup.settle_second_us (1 us dip) |  | 12.048 | 11.439 | 10.927 | 13.396 | 9.9129 |
| startup.settle_third_us (10 us dip) |  | 11.477 | 10.016 | 11.636 | 11.361 | 10.003 |
| startup.settle_us | <= 20 | 12.048 met | 11.439 met | 11.636 met | 13.396 met | 10.185 met |

Every final reference current was within 0.06% of its operating point. The other benches were not run again at
the crossings.
