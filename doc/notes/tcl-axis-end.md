# Stop time past the end of the time axis

A cycle count test failed with "stop 20e-6 lies outside the time axis (0.0 to 1.9999999999999998e-5)". The time grid was built as index times step, so its last point fell one rounding step short of the typed stop time, and the measurement procedures refuse a window that reaches past the data. The test now takes the stop time from the last point of the axis, as tcl/figures.tcl does for its averaging windows. The check itself was kept, because a window that silently extends past the data would average a shorter record than you asked for.
