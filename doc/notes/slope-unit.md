# Slope DAC unit

A slope unit carries about 1/184 of the current of M1, 13.6 nA at 27 C, which moves the secant slope of Vref by 3.4 to 3.6 ppm/C at code 0, 2.9 to 3.1 ppm/C at the mid-scale carry and 2.5 to 2.6 ppm/C at code 63 (slope_step bench, extracted core, tt and ff_hot). The step falls with the code because the trim adds VT ln(1 + beta) to the PTAT part of Vref, and the gain of that term falls as 1/(1 + beta).

## Unit size

The first units were 2 um by 75 um, because a wide unit keeps its share of M1 almost flat over temperature (2.5 % from -40 C to 105 C, against 7 % at 1 um and 17 % at 0.5 um). Their 63 gates put about 30 pF on pg, three times the gate of the mirror itself, and the self-biased core then settled with a time constant of about 8 us after start-up (see the note on the start-up peak). At 1 um by 39.5 um the gate on pg is a quarter of that, and the box drift after an ideal slope trim is the same within 0.05 ppm/C at tt, ss_cold and ff_hot (5.86, 8.57 and 7.86 ppm/C against 5.85, 8.55 and 7.81 ppm/C), so the larger drift of the unit share costs nothing measurable. The cascode is 1 um by 5 um, at the current density of M1c, so the unit sees the drain voltage of M1.

## Range and step

Because the step shrinks as 1/(1 + beta), a 6-bit DAC cannot give both a step of at most 4 ppm/C at code 0 and a range of 100 ppm/C above code 32. With the step at code 0 at 3.4 ppm/C, the range is -99 and +82 ppm/C about code 32 at tt and -101 and +83 ppm/C at ff_hot (slope_step bench, extracted core). A step of 4 ppm/C at code 0 would give only about 95 ppm/C above code 32. The range above code 32 covers ss_cold, whose nominal slope at code 32 is -24 ppm/C, with three sigma of mismatch to spare. Both res/hbt crossings end at a range end, res wcs with hbt bcs at code 63 with 6 ppm/C of slope left and res bcs with hbt wcs at code 0 with 28 ppm/C left, so the budget of at least 100 ppm/C each way is listed as not met (see the note on the crossed corners).

## Switches instead of a dump

A bit that is off leaves its units without current instead of steering it into a dump node. Steering would draw the full-scale current of about 1 uA from vdd at every code, which the battery current at ff, 105 C, 3.6 V (19.3 uA against the 20 uA row with the logic supply late) cannot pay. A unit that is on always sees vb, so no unit changes its drain voltage with the code, which is what the dump node would have bought.
