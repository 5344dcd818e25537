# Latch offset at ff_hot

## Cause

With the input gates made symmetric (see the note on the comparator input gates), one of the three whole-circuit samples at ff_hot still ended 0.76 mV off (code 12). The comparator bench at ff_hot then gave a residual offset of 0.23 mV to 0.29 mV one sigma on 20 samples of a seed of its own (seed 101), against 0.10 mV at tt; the preamplifier's gain of about 7 at 105 C divides the latch's own offset by too little.

Runs of the same 20 comparator decks at ff_hot (seed 101) with the mismatch of one group of devices left on gave:

| Mismatch left on | One sigma |
|---|---|
| every lv device (the latch) | 0.226 mV |
| every hv device (the preamplifier and level shifters) | 0.038 mV |
| resistors and capacitors | under 0.005 mV |
| latch: M5 and M6, NMOS regeneration pair, 8 um by 0.5 um | 0.140 mV |
| latch: M7 to M10, resets, 0.3 um by 0.13 um | 0.107 mV |
| latch: M1 and M2, input pair, 16 um by 1 um | 0.088 mV |
| latch: M3 and M4, PMOS regeneration pair, 2 um by 0.5 um | 0.064 mV |
| latch: MV1 to MV4, MT, MI1 and MI2 | under 0.005 mV |

The groups were turned off with the kit's instance switch mm_ok=0, which also skips their random draws, so the devices that follow in the netlist draw other numbers. The split sigmas therefore come from different draws of the same distributions, and they add in quadrature to about the total.

## Sizes tried

Each row keeps the draws of the first table (only widths and lengths change), every lv device with mismatch, the comparator bench at ff_hot with its strobe then still driven through 1 kohm with 5 ns edges.

| Latch sizes | One sigma |
|---|---|
| as drawn before | 0.226 mV |
| M5, M6 16 um by 1 um; M3, M4 4 um by 1 um; resets 1 um by 0.5 um | 0.174 mV |
| the same, tail MT 2 um by 1 um in place of 2 um by 0.13 um | 0.134 mV |
| the same, MT 1 um by 2 um | 0.119 mV |
| the same, MT 0.5 um by 4 um | 0.113 mV |
| the same, MT 0.3 um by 8 um | no value: the latch no longer decided within the bench's 0.25 us strobe |
| the same with MT 1 um by 2 um and input pair 32 um by 2 um | 0.118 mV |
| MT 1 um by 2 um, M5, M6 16 um by 1 um, resets 1 um by 0.5 um, M3, M4 kept at 2 um by 0.5 um (kept) | 0.095 mV |
| the same with M5, M6 kept at 8 um by 0.5 um | 0.226 mV |
| the kept sizes with M5, M6 32 um by 1 um | 0.117 mV |
| the kept sizes with MT 0.5 um by 4 um | 0.106 mV |

The long and narrow tail is the largest single step: it slows the first phase of the StrongARM, so the input pair integrates the difference longer before the cross-coupled pairs take over, and the regeneration pairs' thresholds count for less. The NMOS pair must grow with it. Larger resets release the two sides together when the strobe rises.

## Result

Kept sizes, comparator bench with the strobe through the kit's buffer (see the note on the comparator bench servo), 20 samples of CI's draw (`signoff sim signoff/pawgap.toml comp --corner tt`, `--corner ff_hot`, schematic comparator):

| Corner | Before (CI) | Kept sizes |
|---|---|---|
| tt | 0.072 mV | 0.051 mV |
| ff_hot | 0.167 mV | 0.075 mV |

Whole circuit at ff_hot, three samples of CI's draw (`signoff sim signoff/pawgap.toml startup --corner ff_hot`): the worst abs(va - vb) after calibration is 0.280 mV (sample 3, which read 0.76 mV with the symmetric gates alone).

The comparator's supply current, both supplies, stayed at 3.38 uA at tt and went from 6.20 uA to 6.25 uA at ff_hot (CI's comparator bench).

## Speed

The larger NMOS pair and resets load the latch's outputs, and the slow tail delays them. The slowest case is ss, -40 C, 3.6 V, where the latch input level follows the battery up to 0.67 V and leaves the input pair about 0.38 V of gate drive on a 1.08 V dvdd: the latch then resolves in 339 ns to 440 ns (a copy of the comparator bench with the FSM's 1 us strobe every 4 us, 80 decisions within 0.8 mV of the threshold), against the 1 us for which the FSM holds the strobe. The comparator bench itself strobes for 0.25 us and finds no threshold there (see the note on the crossed corners). One whole-circuit start-up at tt takes 94 s on one core against 84 s with the old sizes.
