* Threshold DAC on the front end: bench circuit of the dac decks

* The DAC has a rail of its own, so its current can be read at the board.
Xfe VDDA VDDD 0 IN INJ VTH OUT RF1 RF0 IB1 IB0 HYS1 HYS0 frontend
Xdac VDAC 0 VTH D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 dac
Xvdda VDDA rail
Xvddd VDDD rail
Xvdac VDAC rail
Xset RF1 RF0 IB1 IB0 HYS1 HYS0 settings rf={rf} ib={ib} hys={hys}
Xbits D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CODE FLIP dac_bits
Xsensor IN 0 sensor q1=6f t1={hits} q2=15f t2={hits+25n}
Xinj INJ injection
Cload OUT 0 20f

* code and flip inputs of the pattern generator, set by the control section
Vcode CODE 0 dc {code}
Vflip FLIP 0 dc 0

* test current out of VTH for the tap resistance
Itap VTH 0 dc 0
