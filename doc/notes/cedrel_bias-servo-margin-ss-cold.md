# cedrel_bias: servo margin at ss_cold with the new replicas

With the buffered replicas at the old sink current, the servo bench read 43.9 degrees at ss_cold (`signoff sim signoff/cedrel.toml servo --corner ss_cold`, schematic), against 49.0 before the change.
There the diode string sets vbrn 11 mV above where the old loop held it, and the sink is now saturated, so both halves of the servo resistor carry more current and the resistor is lower.
MN5 now has 46 units instead of 36, which lowers the sink current by 22 %. The bench then reads 48.3 degrees at ss_cold and 73 to 91 degrees at the other corners.
The replicas slow down by the same share, which the start-up note counts in.
