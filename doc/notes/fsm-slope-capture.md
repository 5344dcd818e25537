# Slope code capture in the calibration FSM

The slope DAC takes its 6-bit code from fuses in the host, because the PDK has no fuse device. The host drives the code as six static levels in the dvdd domain, and pawgap_cal copies them into its slope register when rst_n is released. The copy is then held until the next reset, so the slope DAC never follows the fuse lines while the reference runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| fuse[5:0] | input | slope code from the host's fuses, held static by the host |
| slope[5:0] | output | captured slope code, to the level shifters of the slope DAC |

The d_cosim wrapper carries fuse on in[10:5] and slope on out[14:9]. In spice/pawgap_cal.spice the pins are fuse5 to fuse0 and slope5 to slope0, with the same adc_bridge threshold and sg13g2_buf_1 output buffers as the other pins. Note that XSPICE lists each digital vector with its most significant bit first, so fuse5 and slope5 open their lists and clk and trim0 close them.

## Capture rule

| Condition | slope |
|---|---|
| rst_n low | cleared to 0 at once, with or without a clock |
| rising edge of clk while the synchronised reset reset_n is still low | loads fuse |
| reset_n high | holds its value |

reset_n is the output of the two-flop reset synchroniser, so it stays low for the first two clock edges after the release of rst_n. slope loads fuse on both edges, and the second one sets the code. The host must therefore keep fuse stable from before the release until the second clock edge after it. The code is final 14 edges before auto-zero starts, so the trim search always runs at the slope code that the reference will keep.

A restart by ready before done, or by a long low of hold after done, returns trim to code 16 and runs the search again, but it leaves slope alone. The fuses cannot have changed, and the slope DAC would otherwise step Vref during a droop or a brown-out recalibration. A change of the fuse code takes effect only at the next low of rst_n.

## Clear during reset

slope is cleared asynchronously by rst_n itself, not by reset_n like the rest of the FSM. The register must be free to load while reset_n is low, so reset_n cannot hold it. Clearing it on rst_n gives it a known value from the moment rst_n falls, even with the clock stopped, so none of the FSM's outputs is unknown after reset. Code 0 also matches what a pawgap_lvshift passes on while dvdd is still off, since it powers up as for a low input, so the slope DAC sees the same code before the logic supply is up and during a reset.

The flow times the fuse inputs with the same 200 ns input budget as the other inputs, although the host holds them static.

## Verification

The logic bench (tb/pawgap_cal_tb.sv) keeps a cycle-by-cycle model of the capture and compares slope with it between every two edges. It releases rst_n seven times, each time with a new fuse code (101100, 010011, 000001, 100000, 111110, 011111 and, for the last release, 110101 changed to 001010 between the two capture edges). From the third edge after each release it puts a different code on fuse every cycle, alternately the complement of the captured code and the captured code with one bit flipped. slope must keep the captured code through the search, done, droops, restarts by ready and by hold, and must read 0 two nanoseconds after rst_n falls. The unknown-output check covers all 15 output bits.

| Netlist | Checks | Failures | Unknown outputs |
|---|---|---|---|
| RTL | 6778 | 0 | 0 |
| routed netlist (flow/gates.sh) | 6778 | 0 | 0 |

The test "wrapped FSM calibrates through d_cosim" in tests/test_gates.tcl puts 101100 on the fuse pins at the release and 010011 from 10 us, and expects slope to read 44 at done and 0 before the release. Read with the bit order reversed it would give 13.
