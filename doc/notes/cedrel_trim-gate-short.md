# cedrel_trim: decode outputs shorted to switch gates

In the first wired cut the gates of the gp switches came down on metal2 to their tracks between the switches and the decode, where the decode's on and off outputs rise on metal2 as well.
LVS of cedrel_trim alone (`signoff run --only drc,lvs` on a configuration of kind analog that holds only this cell) then found one layout net in place of off2 and on1.
The rise of off2 and the gate of MON1 stood 0.07 um apart and overlapped.
The switch slots and the decode slices have different pitches, so such a coincidence can come back with any change of size.
The switch gates now run down on metal4 and step to metal3 only at their own tracks, so no x can short them, and LVS matches all 372 devices and 16 ports.
