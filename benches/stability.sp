stability: tian loop gain of the rf1 loop and both rf2 loops, every mode, 50 ohm source and open input
.param en_a=1 en_b=1 rsource=50
.param v_rf1=0 i_rf1=0 v_rf2a=0 i_rf2a=0 v_rf2b=0 i_rf2b=0
.include build/ctrl/lna_ctrl.spice

* lna_top rebuilt with a tian probe in each feedback loop, between a stage output and its feedback port
xbias vbn vbp vbp2 vdd 0 lna_bias
xctrl en_a en_b test_en det_sel off_a off_b det_on det_on_b sel_a sel_b vdd 0 lna_ctrl
xstage1 rf_in out1 fb1 vbp vdd 0 lna_stage1
xstage2a out1 out2a fb2a vbp2 vdd 0 lna_stage2
xstage2b out1 out2b fb2b vbp2 vdd 0 lna_stage2
xbuffera out2a gate_a vdrain_a out_a vbn 0 lna_buffer
xmodesw_a off_a vdrain_a gate_a out_a vdd 0 lna_modesw
xbufferb out2b gate_b vdrain_b out_b vbn 0 lna_buffer
xmodesw_b off_b vdrain_b gate_b out_b vdd 0 lna_modesw
xdetector out_a out_b sel_a sel_b det_on det_on_b vbn det_out vdd 0 lna_detector

vprobe_rf1 out1 fb1 dc 0 ac {v_rf1}
iprobe_rf1 0 out1 dc 0 ac {i_rf1}
vprobe_rf2a out2a fb2a dc 0 ac {v_rf2a}
iprobe_rf2a 0 out2a dc 0 ac {i_rf2a}
vprobe_rf2b out2b fb2b dc 0 ac {v_rf2b}
iprobe_rf2b 0 out2b dc 0 ac {i_rf2b}

* surroundings as in every bench, the source resistor set by rsource
.include benches/surroundings.spice
vsup vsup 0 {vdd}
vs vs 0 0
rsrc vs rf_in {rsource}
vctl_en_a ctl_en_a_n 0 {vdd*(1-en_a)}
vctl_en_b ctl_en_b_n 0 {vdd*(1-en_b)}
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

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
      if $ena + $enb > 0
        set mode = dual
        if $enb = 0
          set mode = a
        end
        if $ena = 0
          set mode = b
        end
        alterparam en_a = $ena
        alterparam en_b = $enb
        alterparam i_rf1 = 0
        alterparam v_rf1 = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out1)
        let vy = v(fb1)
        let ip = i(vprobe_rf1)
        settype voltage ip
        write rf1_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf1 = 0
        alterparam i_rf1 = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out1)
        let vy = v(fb1)
        let ip = i(vprobe_rf1)
        settype voltage ip
        write rf1_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf1 = 0
        alterparam i_rf1 = 0

        alterparam i_rf2a = 0
        alterparam v_rf2a = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out2a)
        let vy = v(fb2a)
        let ip = i(vprobe_rf2a)
        settype voltage ip
        write rf2a_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf2a = 0
        alterparam i_rf2a = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out2a)
        let vy = v(fb2a)
        let ip = i(vprobe_rf2a)
        settype voltage ip
        write rf2a_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf2a = 0
        alterparam i_rf2a = 0

        alterparam i_rf2b = 0
        alterparam v_rf2b = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out2b)
        let vy = v(fb2b)
        let ip = i(vprobe_rf2b)
        settype voltage ip
        write rf2b_{$mode}_{$source}_v.raw vx vy ip

        alterparam v_rf2b = 0
        alterparam i_rf2b = 1
        reset
        ac dec 20 1meg 100g
        let vx = v(out2b)
        let vy = v(fb2b)
        let ip = i(vprobe_rf2b)
        settype voltage ip
        write rf2b_{$mode}_{$source}_i.raw vx vy ip

        alterparam v_rf2b = 0
        alterparam i_rf2b = 0
      end
    end
  end
end
.endc
.end
