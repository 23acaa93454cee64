# cedrel_avg layout: a metal3 jog drawn as two rectangles

The tail's run from MT's drain up to the pair's tail track was first drawn as two metal3 rectangles 0.3 um wide that met at their centre lines.
That leaves a 0.15 um step at the outer corner, which Magic (met3.1) and KLayout (m3.1) both reported as metal3 under its 0.3 um width (`signoff run build/check_avg.toml --only drc,lvs`, a scratch analog configuration of cedrel_avg alone).

The run is now drawn with the file's `wire` helper at 0.4 um, which carries each leg half a width past the corner.
