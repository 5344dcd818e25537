# Via1 endcap at the ends of the rhigh tracks

The first DRC run of the resistor arrays gave 62 M2.c1 errors (Metal2 endcap enclosure of Via1) at the ends of the Metal2 tracks over the rhigh array. Each rhigh segment reaches its track through a Metal1 strap 1 um wide with two Via1 cuts side by side, but every track stopped 0.25 um past the strap centre, so the outer cut reached past the track end.

Each track now runs half the strap width past the strap centre, which leaves more than the 0.05 um endcap on both cuts. The rsil straps are 0.5 um wide with one cut and were never affected.
