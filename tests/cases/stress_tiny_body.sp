yelbridge tiny stress bench
* ------------------------------------------------------------------------------
* stress_tiny_body.sp  end-to-end stress command bench
* ------------------------------------------------------------------------------
.include spice/stress_tiny_top.spice

Vvdd vdd 0 1.8
Vhv  hv  0 PWL(0 0 2u 6.5 4u 6.5 5u 3)
Vhg  hg  0 PWL(0 0 3u 4.8 4u 0)
Vg   g   0 PWL(0 0 1u 1.2 3u 1.2 3.5u 0.2)
Vbot bot 0 PWL(0 0 1u 0.4 6u 0.1)

xdut g hg hv vdd tiny_top

.tran 10n 6u
.end
