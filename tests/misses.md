# Listed misses

Test cases that fail and weaknesses found by probes or by reasoning stay listed here until they are mended. A listed miss does not fail CI.

| Case | What it shows | Status |
|---|---|---|
| a finger narrower than the Metal2 rails need (w under 1.47 um with three rails, 0.88 um with two) | `pair` refuses widths that the kit allows, such as sg13_hv_nmos at w = 1u, because the rails run across the fingers (`test_width_too_narrow_for_the_rails` holds the message) | open, because rails outside the row are not drawn yet |
