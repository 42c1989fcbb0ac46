* Written by python3 meas/stress.py --saves benches/dut.sp blocks/sha.sp blocks/ota_core.sp blocks/ota.sp blocks/cmfb.sp blocks/bias.sp blocks/bootsw.sp blocks/clkgen.sp --flat ota_core
.save v(xdut.xclk.clk_b)
.save v(clk)
.save v(vdd)
.save v(xdut.xclk.clk_a)
.save v(xdut.xclk.en_b)
.save v(en)
.save v(xdut.xclk.xfirst.a)
.save v(xdut.xclk.xfirst.b)
.save v(xdut.xclk.xfirst.stack)
.save v(xdut.xclk.xfirst.back)
.save v(xdut.xclk.xfirst.c)
.save v(xdut.xclk.armed)
.save v(xdut.xclk.xfirst.mid)
.save v(xdut.xclk.xfirst.back_q)
.save v(xdut.xclk.xsecond.a)
.save v(xdut.xclk.xsecond.b)
.save v(xdut.xclk.xsecond.stack)
.save v(xdut.xclk.xsecond.back)
.save v(xdut.xclk.xsecond.c)
.save v(xdut.xclk.ready_q)
.save v(xdut.xclk.xsecond.mid)
.save v(xdut.xclk.xsecond.back_q)
.save v(xdut.rdyb)
.save v(xdut.rdy)
.save v(xdut.xclk.sample_req)
.save v(xdut.xclk.stack0)
.save v(xdut.xclk.hold_req)
.save v(xdut.xclk.p1_low)
.save v(xdut.p1)
.save v(xdut.xclk.xp1_low.top)
.save v(xdut.xclk.p2_low)
.save v(xdut.p2)
.save v(xdut.xclk.xp2_low.top)
.save v(xdut.xclk.sample_set_n)
.save v(xdut.xclk.stack1)
.save v(xdut.xclk.hold_set_n)
.save v(xdut.xclk.stack2)
.save v(xdut.xclk.sample_slow)
.save v(xdut.xclk.xsample_slow.top)
.save v(xdut.xclk.sample_sharp)
.save v(xdut.xclk.early)
.save v(xdut.xclk.early_n)
.save v(xdut.p1eb)
.save v(xdut.p1e)
.save v(xdut.xclk.delay)
.save v(xdut.xclk.xdelay.top)
.save v(xdut.xclk.late)
.save v(xdut.xclk.late_n)
.save v(xdut.p1b)
.save v(xdut.xclk.hold_slow)
.save v(xdut.xclk.xhold_slow.top)
.save v(xdut.xclk.hold_sharp)
.save v(xdut.xclk.hold)
.save v(xdut.xclk.release)
.save v(xdut.xclk.xrelease.top)
.save v(xdut.xclk.hold_late)
.save v(xdut.xclk.hold_n)
.save v(xdut.p2b)
.save v(xdut.xclk.sar_n)
.save v(xdut.xclk.stack3)
.save v(xdut.xclk.sar)
.save v(xdut.xclk.stack4)
.save v(xdut.xclk.sar_b)
.save v(xdut.xclk.sar_late)
.save v(p2eb)
.save v(p2e)
.save v(xdut.enb)
.save v(xdut.xbias.en_top)
.save v(xdut.xbias.en_b)
.save v(xdut.xbias.speed_b)
.save v(xdut.xbias.speed_slow)
.save v(xdut.xbias.ref_top)
.save v(iref)
.save v(speed)
.save v(xdut.xbias.trim)
.save v(xdut.xbias.ref_drain)
.save v(xdut.xbias.ref_gate)
.save v(xdut.xbias.extra_drain)
.save v(xdut.xbias.extra_top)
.save v(xdut.vbn)
.save v(xdut.vbnc)
.save v(xdut.xbias.tail_drain)
.save v(xdut.vbp)
.save v(xdut.xbias.en_slow)
.save v(xdut.xbias.stack_drain)
.save v(xdut.vbpc)
.save v(xdut.xbias.split)
.save v(xdut.vbcm)
.save v(inp)
.save v(xdut.xhold.xswp.gate)
.save v(xdut.bp)
.save v(xdut.xhold.xswp.bottom)
.save v(xdut.xhold.xswp.top)
.save v(xdut.xhold.xswp.drive)
.save v(xdut.xhold.xswp.stack)
.save v(inn)
.save v(xdut.xhold.xswn.gate)
.save v(xdut.bn)
.save v(xdut.xhold.xswn.bottom)
.save v(xdut.xhold.xswn.top)
.save v(xdut.xhold.xswn.drive)
.save v(xdut.xhold.xswn.stack)
.save v(xdut.xp)
.save v(vcm)
.save v(xdut.xn)
.save v(outp)
.save v(outn)
.save v(xdut.xcore.xota.tail)
.save v(xdut.xcore.xota_tail)
.save v(xdut.xcore.foldp)
.save v(xdut.xcore.foldn)
.save v(xdut.xcore.xota.topn)
.save v(xdut.xcore.xota_topn)
.save v(xdut.vctl)
.save v(xdut.xcore.xota.topp)
.save v(xdut.xcore.xota_topp)
.save v(xdut.xcore.xota.sensep)
.save v(xdut.xcore.xota_sensep)
.save v(xdut.xcore.xota.sensen)
.save v(xdut.xcore.xota_sensen)
.save v(xdut.xcore.xota.drivep)
.save v(xdut.xcore.xota_drivep)
.save v(xdut.xcore.xota.driven)
.save v(xdut.xcore.xota_driven)
.save v(xdut.xcore.xcmfb.rp)
.save v(xdut.xcore.xcmfb_rp)
.save v(xdut.xcore.xcmfb.vtp)
.save v(xdut.xcore.xcmfb_vtp)
.save v(xdut.xcore.xcmfb.rn)
.save v(xdut.xcore.xcmfb_rn)
.save v(xdut.xcore.xcmfb.vtn)
.save v(xdut.xcore.xcmfb_vtn)
.save v(xdut.xcore.replica)
