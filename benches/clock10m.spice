* two-phase clock and enable as 0/1 waveforms, scaled by drive.spice; dc levels are the t = 0
* values (phase 1, reset) and the ota benches alter them to freeze other states
Vu1 u1 0 dc 1 pulse(1 0 47.5n 0.5n 0.5n 52.5n 100n)
Vu2 u2 0 dc 0 pulse(0 1 50n 0.5n 0.5n 46.5n 100n)
Vue ue 0 dc 0 pwl(0 0 {t_en} 0 {t_en+0.5n} 1)
