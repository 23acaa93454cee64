# Model: the tail's voltage overstates the common-mode current

The pair's conversion of the gates' common mode into a difference scales with the share of that common mode that drives current through the pair against the tail.
The first model took that share as 1 - v_tail/v_gate, which read 0.18 at tt (`signoff sim signoff/cedrel.toml model --corner tt`, extracted core), and the conversion term then dominated the null's sigma (14 fF of 2C against 0.3 fF for each C) and pulled the trim coverage down to 2.5.
The tail follows the gates by the body factor, about 0.8, without any current flowing, so its voltage says little about the current.
The model now reads the mirror diode's voltage, which carries the current itself: for a volt on gp alone it carries gm/2 plus half the common current, and for a volt on both gates the common current alone.
The share reads 0.012, the conversion term 0.95 fF with gm/Id at its weak-inversion bound, and the coverage 33 at tt.
