# Via3 spacing at the track ends

The first DRC run of the npn arrays gave 52 V3.b errors (Via3 space under 0.22 um) at the ends of the vb and q1 tracks, where two Via3 squares join each track to its Metal4 column. The Via3 areas were drawn in Magic 0.2 um apart. Magic writes each cut 5 nm inside its drawn area, so the cuts stood 0.21 um apart.

The Via3 areas are now 0.3 um apart. When you draw several vias side by side in Magic, keep the drawn areas at least 0.21 um apart on Via1 to Via3.
