Trim range short of 3σ at slow and fast
========================================

Status: open, recorded. The trim's rows are met, but its range does not cover code 8's tilt and 3σ
of mismatch on both sides at slow and fast, as the plan asked (design review DR26).

Figures are from the trim bench, extracted (`signoff sim signoff/liaison_ref.toml trim --corner C`,
with `--samples 30` where samples are named) on commit 131925c.

Cause
-----

The plan took the mismatch need from the spread of the box coefficient, σ 6.6 ppm/°C at tt, and
asked for a step of 5 to 8 ppm/°C with code 8 kept at the untrimmed 166 segments. Two segments a step
move the tilt by 6.1 to 7.3 ppm/°C, so the range about code 8 is −54.3 to −51.2 ppm/°C down and
+43.1 to +45.4 up over the corners. The tilt that the trim must remove spreads more than the box
coefficient: σ 11.2 ppm/°C at code 8 over 30 samples at tt and 12.3 at slow. A box coefficient
folds both signs of the tilt onto the bowl, so its σ understates the tilt's.

Code 8 leaves −10.3, −27.1 and +30.0 ppm/°C of tilt at tt, slow and fast. Beyond a tilt of zero the
range leaves 33.8 ppm/°C at tt (3.0σ), 16.0 at slow (1.3σ) and 24.3 at fast (2.2σ with tt's σ).
With four binary bits about code 8 the range is −8 and +7 steps, so covering 3σ at slow, 27.1 +
36.9 ppm/°C up in 7 steps, needs a step of at least 9.1 ppm/°C, beyond the plan's 8. Three segments a step, 9.7
ppm/°C, would cover it and break the step's limit, and code 8 cannot move.

Fix
---

None in the circuit. A part at the end of the range keeps its excess tilt, and by each corner's code
table its trimmed coefficient passes the 45 ppm/°C of trim_rule only once that tilt passes about
−28 ppm/°C at slow and +21 at fast, 3.5σ at slow and about 4.1σ at fast (with tt's σ) from code
8's mean tilt at those corners. In 30 samples at slow the rule ends at code 15 in three, and the
worst of them, with −57.7 ppm/°C of tilt at code 8, keeps −15.2 ppm/°C and a coefficient of
42.8 ppm/°C. trim_rule_mismatch judges tt alone, where the worst of 30 samples is 34.7 ppm/°C.
