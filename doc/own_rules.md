# Own measurement of LU.b and the wide-metal spacing

We measure two of the kit's rules with a script of our own (kusp/check/rules.py), apart from
the kit's DRC deck, and run it on every cell through `kusp check`. The values come from the
kit's rule files, and the implementation is our own klayout.db code.

## LU.b

Every part of an N+ area outside NWell must lie within LU_b (20 um) of a substrate tie. An
N+ area is Activ outside pSD and NWell. A tie is P+ Activ outside NWell that carries a
contact. The reach of the ties is their Minkowski sum with a circle, drawn as a polygon with
a vertex on each axis. Any part of an N+ area outside the reach is a finding, and the check
reports the greatest distance and where it lies, including a point midway between two ties.

## Wide-metal spacing

The space beside a line wider than the rule width must be at least the rule space over a
parallel run longer than the rule run.

| Metal | Wider than | Run above | Space |
|---|---|---|---|
| Metal1 | 0.3 um | 1 um | 0.22 um |
| Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TopMetal2 | 5 um | 50 um | 5 um |

"Wider than" is strict, so a line of exactly the rule width is not wide. The neighbour can
be another shape or a part of the same shape across a notch, and each pair is reported once
against the strictest limit it breaks.

## Comparison with the kit's deck

The test test_kit_deck_agrees runs the kit's run_drc.py (tables latchup and metaln) on two
drawings and our check on the same files. On an N+ area 21 um from a tie and a 0.22 um
Metal2 space beside a 0.5 um line, the deck reports LU.b and M2.e and our findings lie inside
its markers. On the clean variant (19.9 um, 0.25 um) both are silent.

Drawing further cases through both showed where the deck reads the rules differently from
their statement above. We keep the statement.

- The deck flags an N+ area only when no part of it is within reach, so a strip from 4 to
  20.1 um, or a 1 um square whose far corner is 20.1 um away, passes the deck.
- Its reach grows in 0.5 um octagon steps and reaches up to about 8% past 20 um between the
  axes and the diagonals (an area 21.6 um away at 22.5 degrees passes).
- It counts P+ Activ without a contact as a tie, and it leaves Activ under nSD.block out of N+.
- Where both facing lines are wide (two 0.5 um Metal2 lines 0.23 um apart, or a 0.23 um notch
  in one wide shape) the deck reports nothing.
- TM2.bR is a recommended rule, switched off by --no_recommended, and it leaves inductor
  metal out.
- Its messages print half the rule width ("wider than 0.15 um" for Metal1), although the
  check itself uses the full width.

A run of exactly 1.000 um passes and one of 1.001 um fails in both.

## Known miss

The circle is a polygon inscribed in it, so a point between 20.000 and 20.001 um from the
nearest tie, away from the axes, is not reported. The case is kept as an expected failure
(test_lu_b_just_past_limit_between_vertices).
