* Settle and trim pins of one macro copy, each through 1 kOhm, trim code 0
* settle_high = 1 holds settle high for the first 20 us of a transient; 0 keeps it low
vsettle settle_s 0 pwl(0 {settle_high * vdd} 20u {settle_high * vdd} 20.01u 0)
rsettle settle_s settle 1k
vcode code 0 0
rsign code trim_sign 1k
rmag5 code trim_mag5 1k
rmag4 code trim_mag4 1k
rmag3 code trim_mag3 1k
rmag2 code trim_mag2 1k
rmag1 code trim_mag1 1k
rmag0 code trim_mag0 1k
