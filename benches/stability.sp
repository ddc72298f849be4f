stability: tian loop gain of the rf1 loop and both rf2 loops, every mode of the three outputs, 50 ohm source and open input, and a supply kick in every mode
.param en_a=1 en_b=1 en_c=0 rsource=50
.param v_rf1=0 i_rf1=0 v_rf2a=0 i_rf2a=0 v_rf2b=0 i_rf2b=0
.include build/ctrl/lna_ctrl.spice

* lna_top with a tian probe in each feedback loop, written by benches/probe_top.py
.include build/benches/lna_top_probed.spice
xdut rf_in out_a out_b out_c det_out en_a en_b en_c test_en det_sel0 det_sel1 vdd 0 lna_top_probed

* surroundings as in every bench, the source resistor set by rsource
.include benches/surroundings.spice
vsup vsup 0 {vdd}
vs vs 0 0
rsrc vs rf_in {rsource}
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_en_c ctl_en_c_n 0 {vdd*(1-en_c)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel0 ctl_det_sel0_n 0 {vdd}
vctl_det_sel1 ctl_det_sel1_n 0 {vdd}

* supply kick into the chip side of the package, vkick reads it back
ikick 0 vdd_kick dc 0 pulse(0 2m 2n 50p 50p 0.5n)
vkick vdd_kick vdd 0

.control
* open input: 1 gohm in place of the source resistor
foreach rsource 50 1e9
  set source = src
  if $rsource > 50
    set source = open
  end
  alterparam rsource = $rsource
  foreach ena 1 0
    foreach enb 1 0
    foreach enc 0 1
      if $ena + $enb + $enc > 0
        set mode = abc
        if $ena = 1 & $enb = 1 & $enc = 0
          set mode = dual
        end
        if $ena = 1 & $enb = 0 & $enc = 0
          set mode = a
        end
        if $ena = 0 & $enb = 1 & $enc = 0
          set mode = b
        end
        if $ena = 0 & $enb = 0 & $enc = 1
          set mode = c
        end
        if $ena = 1 & $enb = 0 & $enc = 1
          set mode = ac
        end
        if $ena = 0 & $enb = 1 & $enc = 1
          set mode = bc
        end
        alterparam en_a = $ena
        alterparam en_b = $enb
        alterparam en_c = $enc
        alterparam i_rf1 = 0
        alterparam v_rf1 = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out1)
        let vy = v(xdut.fb_rf1)
        let ip = i(v.xdut.vprobe_rf1)
        settype voltage ip
        write rf1_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf1 = 0
        alterparam i_rf1 = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out1)
        let vy = v(xdut.fb_rf1)
        let ip = i(v.xdut.vprobe_rf1)
        settype voltage ip
        write rf1_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf1 = 0
        alterparam i_rf1 = 0

        alterparam i_rf2a = 0
        alterparam v_rf2a = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out2a)
        let vy = v(xdut.fb_rf2a)
        let ip = i(v.xdut.vprobe_rf2a)
        settype voltage ip
        write rf2a_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf2a = 0
        alterparam i_rf2a = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out2a)
        let vy = v(xdut.fb_rf2a)
        let ip = i(v.xdut.vprobe_rf2a)
        settype voltage ip
        write rf2a_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf2a = 0
        alterparam i_rf2a = 0

        alterparam i_rf2b = 0
        alterparam v_rf2b = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out2b)
        let vy = v(xdut.fb_rf2b)
        let ip = i(v.xdut.vprobe_rf2b)
        settype voltage ip
        write rf2b_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf2b = 0
        alterparam i_rf2b = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(xdut.out2b)
        let vy = v(xdut.fb_rf2b)
        let ip = i(v.xdut.vprobe_rf2b)
        settype voltage ip
        write rf2b_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf2b = 0
        alterparam i_rf2b = 0

        * the post reads out1 until 20 ns after the kick, five periods of the
        * package ring near 250 mhz (1 nh against about 400 pf)
        if $rsource = 50
          reset
          tran 10p 25n
          let out1 = v(xdut.out1)
          let supply = v(vdd)
          let kick = i(vkick)
          write kick_{$mode}.raw out1 supply kick
        end
      end
    end
    end
  end
end
.endc
.end
