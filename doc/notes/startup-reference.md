# Start-up bench: reference level

The start-up bench first solved the operating point after the transient, with every source moved to its final value.
At ff_cold (`signoff sim signoff/cedrel.toml startup --corner ff_cold`) that solve failed and the fallback gave out = 0, so the run read 800 us although out had settled at 30 us.
Taking the end of the run as the reference instead hid a real failure: with mismatch, sample 5 at tt ended flat at 18 mV, stuck at the lower rail, and read 11.7 us.
The bench now takes the end of the run as the reference only if out is flat to 1 mV over the last 100 us and within 0.1 V of vb, where the servo places it; otherwise the figure is the full 800 us.

The end-of-run reference and its 0.1 V window are gone. The bench now solves the operating point of the same circuit after the transient, with every source at its final value and settle low, and counts only the time until out stays within 10 mV of it. The sources carry their final values as dc values beside the pwl ramp: the transient starts from zero with uic and never uses them. Moving the pwl sources to flat values with `alter` instead made source stepping fail at ff_cold, although the same circuit with plain dc sources converges there and agrees with the end of the transient within 0.2 mV. A solve that still falls back to a transient operating point voids the run, since the bench's post script reads the log.
