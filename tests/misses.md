# Listed misses

Test cases that fail and weaknesses found by probes or by reasoning stay listed here until they are mended. A listed miss does not fail CI.

| Case | What it shows | Status |
|---|---|---|
| a finger narrower than the Metal2 rails need (w under 1.47 um with three rails, 0.88 um with two) | `pair` refuses widths that the kit allows, such as sg13_hv_nmos at w = 1u, because the rails run across the fingers (`test_width_too_narrow_for_the_rails` holds the message) | open, because rails outside the row are not drawn yet |
| a ring that is not a rectangle | the guard check judges the four sides against the bounding box of the ring's hole, so contacts on an L-shaped ring are judged only roughly; the library draws rectangular rings only | open |
| the kit's antenna deck and sg13g2_tech_mod.json | the deck merges the two rule files so that sg13g2_tech_default.json wins, while the runner's log names the mod file; a value changed in the mod file is silently ignored (both hold Ant_b = 200 in this kit); a find in the kit, which the project cannot mend | open, kit |
| a cell name with a quote | the kit's run_drc.py builds its klayout command for a shell, so such a name breaks the antenna run; make check-antenna then reports a failed run, never a pass | open, kit |
