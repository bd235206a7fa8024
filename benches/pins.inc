* control pins: reset, and test mode holding the code at preload until tpreload
.param testing=0 preload=0 tpreload=1n

vrst rst_src 0 pwl(0 0 {treset} 0 {treset+1n} {vdd})
rrst rst_src rst_n 1k

vtest_en test_en_src 0 pwl(0 {testing*vdd} {tpreload} {testing*vdd} {tpreload+1n} 0)
rtest_en test_en_src test_en 1k

* preload bits
vtc0 tc0_src 0 {vdd*(floor(preload/1) - 2*floor(preload/2))}
vtc1 tc1_src 0 {vdd*(floor(preload/2) - 2*floor(preload/4))}
vtc2 tc2_src 0 {vdd*(floor(preload/4) - 2*floor(preload/8))}
vtc3 tc3_src 0 {vdd*(floor(preload/8) - 2*floor(preload/16))}
vtc4 tc4_src 0 {vdd*(floor(preload/16) - 2*floor(preload/32))}
vtc5 tc5_src 0 {vdd*(floor(preload/32) - 2*floor(preload/64))}
vtc6 tc6_src 0 {vdd*(floor(preload/64) - 2*floor(preload/128))}
vtc7 tc7_src 0 {vdd*(floor(preload/128) - 2*floor(preload/256))}
rtc0 tc0_src tc0 1k
rtc1 tc1_src tc1 1k
rtc2 tc2_src tc2 1k
rtc3 tc3_src tc3 1k
rtc4 tc4_src tc4 1k
rtc5 tc5_src tc5 1k
rtc6 tc6_src tc6 1k
rtc7 tc7_src tc7 1k
