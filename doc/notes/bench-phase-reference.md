# Loop benches: phase reference

The buffer bench (`signoff sim signoff/cedrel.toml buffer --corner tt`) once printed a phase margin of 430 degrees at tt while the same deck gave 69 degrees at 125 C.
ngspice's cph unwraps the phase from the first point, and at tt it started a full turn away.
The loop benches (buffer, servo, averager) now refer the unwrapped phase to its low-frequency value before reading the margin.
