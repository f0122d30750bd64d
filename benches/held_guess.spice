* Emrip held discharge phase, node voltages at each corner

* Seed the operating point at the held state of the corner
* Newton, gmin stepping and source stepping all fail on the held pump at ss_cold and ff_hot,
* and ngspice then takes the end of its 2 ns transient fallback as the operating point. Each
* value is the held pump's node voltage after 25 us of transient from EN low at that corner
* (ss_cold at vdd = 1.35 V, ff_hot at 1.6 V), and the tt column is its own operating point.
* The seed only starts Newton, which then solves the point itself.
.nodeset v(divider_top)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(eaout)={vdd < 1.4 ? 0.868945 : (vdd > 1.55 ? 0.743055 : 0.822336)}
.nodeset v(ena)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(ib_ea)={vdd < 1.4 ? 0.562916 : (vdd > 1.55 ? 0.997593 : 0.793203)}
.nodeset v(ib_skip)={vdd < 1.4 ? 0.602332 : (vdd > 1.55 ? 1.04366 : 0.835258)}
.nodeset v(iref_m)={vdd < 1.4 ? 0.909 : (vdd > 1.55 ? 0.828401 : 0.855177)}
.nodeset v(isum_m)={vdd < 1.4 ? 0.430839 : (vdd > 1.55 ? 0.852834 : 0.6643)}
.nodeset v(isum_m_vi)={vdd < 1.4 ? 0.430839 : (vdd > 1.55 ? 0.852834 : 0.6643)}
.nodeset v(isum_n)={vdd < 1.4 ? 0.840865 : (vdd > 1.55 ? 0.64167 : 0.747327)}
.nodeset v(isum_p)={vdd < 1.4 ? 0.478681 : (vdd > 1.55 ? 0.931815 : 0.723159)}
.nodeset v(isum_p_vi)={vdd < 1.4 ? 0.478681 : (vdd > 1.55 ? 0.931815 : 0.723159)}
.nodeset v(linear)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(linear_v)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(ph1)={vdd < 1.4 ? 4.898e-09 : (vdd > 1.55 ? 3.15007e-06 : 7.90242e-08)}
.nodeset v(ph1_core)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(ph1_mid)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(ph2)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(ph2_core)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(ph2_mid)={vdd < 1.4 ? 7.761e-09 : (vdd > 1.55 ? 3.21788e-06 : 9.15522e-08)}
.nodeset v(pump_req)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(ready)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(vfb_skip)={vdd < 1.4 ? 0.297884 : (vdd > 1.55 ? 0.297913 : 0.297908)}
.nodeset v(vin)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(vload)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(vlogic)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(vout)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(vref)={vdd < 1.4 ? 0.3 : (vdd > 1.55 ? 0.3 : 0.3)}
.nodeset v(xea.bottom1)={vdd < 1.4 ? 0.148942 : (vdd > 1.55 ? 0.148956 : 0.148954)}
.nodeset v(xea.comp)={vdd < 1.4 ? 0.868935 : (vdd > 1.55 ? 0.743055 : 0.822336)}
.nodeset v(xea.ena_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73338e-08 : 0)}
.nodeset v(xea.mir)={vdd < 1.4 ? 0.842117 : (vdd > 1.55 ? 0.698058 : 0.779703)}
.nodeset v(xea.tail)={vdd < 1.4 ? 1.16274 : (vdd > 1.55 ? 1.10695 : 1.15187)}
.nodeset v(xea.top1)={vdd < 1.4 ? 1.95591 : (vdd > 1.55 ? 1.9561 : 1.95609)}
.nodeset v(xea.top2)={vdd < 1.4 ? 1.71935 : (vdd > 1.55 ? 1.71952 : 1.71951)}
.nodeset v(xea.top3)={vdd < 1.4 ? 1.48279 : (vdd > 1.55 ? 1.48294 : 1.48293)}
.nodeset v(xea.top4)={vdd < 1.4 ? 1.24624 : (vdd > 1.55 ? 1.24637 : 1.24636)}
.nodeset v(xea.top5)={vdd < 1.4 ? 1.00969 : (vdd > 1.55 ? 1.0098 : 1.00979)}
.nodeset v(xea.top6)={vdd < 1.4 ? 0.773139 : (vdd > 1.55 ? 0.773227 : 0.773217)}
.nodeset v(xea.top7)={vdd < 1.4 ? 0.536595 : (vdd > 1.55 ? 0.536658 : 0.536648)}
.nodeset v(xea.vfb)={vdd < 1.4 ? 0.300052 : (vdd > 1.55 ? 0.30009 : 0.300081)}
.nodeset v(xea.xcc.1)={vdd < 1.4 ? 0.868935 : (vdd > 1.55 ? 0.743055 : 0.822336)}
.nodeset v(xea.xcff.1)={vdd < 1.4 ? 0.300052 : (vdd > 1.55 ? 0.30009 : 0.300081)}
.nodeset v(xea.xcff1.1)={vdd < 1.4 ? 1.71935 : (vdd > 1.55 ? 1.71952 : 1.71951)}
.nodeset v(xea.xcff2.1)={vdd < 1.4 ? 1.24624 : (vdd > 1.55 ? 1.24637 : 1.24636)}
.nodeset v(xea.xcff3.1)={vdd < 1.4 ? 0.773139 : (vdd > 1.55 ? 0.773227 : 0.773217)}
.nodeset v(xea.xctap.1)={vdd < 1.4 ? 0.300052 : (vdd > 1.55 ? 0.30009 : 0.300081)}
.nodeset v(xea.xrb1.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrb2.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrc.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrm.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt1.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt2.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt3.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt4.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt5.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt6.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt7.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xea.xrt8.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xmc.decision_b)={vdd < 1.4 ? 2.00085e-06 : (vdd > 1.55 ? 0.0728441 : 0.00420161)}
.nodeset v(xmc.ena_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 4.85614e-08 : 0)}
.nodeset v(xmc.latch)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xmc.latch_b)={vdd < 1.4 ? 1.44608e-08 : (vdd > 1.55 ? 5.89908e-07 : 6.92193e-08)}
.nodeset v(xps.bias_top)={vdd < 1.4 ? 1.34746 : (vdd > 1.55 ? 1.59704 : 1.49732)}
.nodeset v(xps.cb)={vdd < 1.4 ? 0.95558 : (vdd > 1.55 ? 0.944802 : 0.928544)}
.nodeset v(xps.ct)={vdd < 1.4 ? 2.24549 : (vdd > 1.55 ? 2.23468 : 2.23854)}
.nodeset v(xps.delay1)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.delay1_b)={vdd < 1.4 ? 1.63091e-07 : (vdd > 1.55 ? 1.12461e-05 : 1.25415e-06)}
.nodeset v(xps.delay2)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.delay2_b)={vdd < 1.4 ? 2.32538e-07 : (vdd > 1.55 ? 1.3398e-05 : 1.61183e-06)}
.nodeset v(xps.ena_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73339e-08 : 0)}
.nodeset v(xps.enable1)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.6359e-08 : 0)}
.nodeset v(xps.enable3)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.00457e-09 : 0)}
.nodeset v(xps.enable4)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.00457e-09 : 0)}
.nodeset v(xps.force_n)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xps.force_p)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 9.42942e-09 : 0)}
.nodeset v(xps.gvin_mid)={vdd < 1.4 ? 1.55881 : (vdd > 1.55 ? 1.82782 : 1.68544)}
.nodeset v(xps.gvout_mid)={vdd < 1.4 ? 1.03538e-09 : (vdd > 1.55 ? 3.34981e-08 : 0)}
.nodeset v(xps.linear_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73338e-08 : 0)}
.nodeset v(xps.ndrv)={vdd < 1.4 ? 0.843881 : (vdd > 1.55 ? 0.645998 : 0.750951)}
.nodeset v(xps.ndrv_a)={vdd < 1.4 ? 0.644497 : (vdd > 1.55 ? 1.06527 : 0.870224)}
.nodeset v(xps.ndrv_b)={vdd < 1.4 ? 0.508912 : (vdd > 1.55 ? 0.870277 : 0.706253)}
.nodeset v(xps.ndrv_c)={vdd < 1.4 ? 0.718942 : (vdd > 1.55 ? 0.615645 : 0.674866)}
.nodeset v(xps.ndrv_int)={vdd < 1.4 ? 0.644493 : (vdd > 1.55 ? 1.06527 : 0.870223)}
.nodeset v(xps.ndrv_pi)={vdd < 1.4 ? 0.644495 : (vdd > 1.55 ? 1.06527 : 0.870223)}
.nodeset v(xps.ndrv_rep)={vdd < 1.4 ? 0.585419 : (vdd > 1.55 ? 0.376655 : 0.491148)}
.nodeset v(xps.ndrv_tail)={vdd < 1.4 ? 0.164886 : (vdd > 1.55 ? 0.15555 : 0.158354)}
.nodeset v(xps.ndrv_tail_switch)={vdd < 1.4 ? 0.00185083 : (vdd > 1.55 ? 0.00289843 : 0.00222998)}
.nodeset v(xps.pdrv)={vdd < 1.4 ? 0.478653 : (vdd > 1.55 ? 0.930918 : 0.722687)}
.nodeset v(xps.pdrv_a)={vdd < 1.4 ? 0.71641 : (vdd > 1.55 ? 0.557878 : 0.643685)}
.nodeset v(xps.pdrv_b)={vdd < 1.4 ? 0.718326 : (vdd > 1.55 ? 0.617581 : 0.675827)}
.nodeset v(xps.pdrv_c)={vdd < 1.4 ? 0.51348 : (vdd > 1.55 ? 0.862681 : 0.704193)}
.nodeset v(xps.pdrv_int)={vdd < 1.4 ? 0.716404 : (vdd > 1.55 ? 0.557877 : 0.643684)}
.nodeset v(xps.pdrv_pi)={vdd < 1.4 ? 0.716408 : (vdd > 1.55 ? 0.557877 : 0.643684)}
.nodeset v(xps.pdrv_rep)={vdd < 1.4 ? 0.727689 : (vdd > 1.55 ? 1.19312 : 0.974373)}
.nodeset v(xps.pdrv_tail)={vdd < 1.4 ? 1.18553 : (vdd > 1.55 ? 1.44269 : 1.34212)}
.nodeset v(xps.pdrv_tail_switch)={vdd < 1.4 ? 1.34353 : (vdd > 1.55 ? 1.59201 : 1.49291)}
.nodeset v(xps.ph1_b)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.ph2_b)={vdd < 1.4 ? 1.96032e-08 : (vdd > 1.55 ? 4.02186e-06 : 1.51124e-07)}
.nodeset v(xps.ph2_buf)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.phase1_hv)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 3.46485e-08 : 0)}
.nodeset v(xps.phase1_hv_b)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.phase1_mid)={vdd < 1.4 ? 0.562301 : (vdd > 1.55 ? 1.27095 : 1.15644)}
.nodeset v(xps.phase1_off)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.phase1_on)={vdd < 1.4 ? 4.36115e-09 : (vdd > 1.55 ? 9.73598e-07 : 3.67501e-08)}
.nodeset v(xps.ready_hv)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.ready_hv_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.05097e-09 : 0)}
.nodeset v(xps.ready_lv)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.31993 : 1.2)}
.nodeset v(xps.ready_lv_b)={vdd < 1.4 ? 1.45892e-08 : (vdd > 1.55 ? 7.55018e-07 : 9.19032e-08)}
.nodeset v(xps.ready_timer)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.9383e-07 : 2.00742e-09)}
.nodeset v(xps.ready_vin)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xps.ready_vin_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 4.23213e-08 : 0)}
.nodeset v(xps.s1_gate)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.s1_well)={vdd < 1.4 ? 2.24549 : (vdd > 1.55 ? 2.23468 : 2.23854)}
.nodeset v(xps.s2_gate)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 8.10648e-09 : 0)}
.nodeset v(xps.s3_gate)={vdd < 1.4 ? 0.478653 : (vdd > 1.55 ? 0.930918 : 0.722687)}
.nodeset v(xps.s3_hv)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.s3_hv_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 4.55762e-08 : 0)}
.nodeset v(xps.s3_mid)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.s3_off)={vdd < 1.4 ? 2.41119e-09 : (vdd > 1.55 ? 3.62765e-06 : 7.72864e-08)}
.nodeset v(xps.s3_on)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.s4_gate)={vdd < 1.4 ? 1.98074e-09 : (vdd > 1.55 ? 2.27277e-08 : 0)}
.nodeset v(xps.s4_hv)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.s4_hv_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 4.55762e-08 : 0)}
.nodeset v(xps.s4_off)={vdd < 1.4 ? 8.01484e-09 : (vdd > 1.55 ? 3.75754e-06 : 1.0138e-07)}
.nodeset v(xps.s4_on)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xps.shift1)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.31632e-09 : 0)}
.nodeset v(xps.shift1_b)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.shift3)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.shift3_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.32082e-09 : 0)}
.nodeset v(xps.shift4)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.shift4_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.32082e-09 : 0)}
.nodeset v(xps.vbn)={vdd < 1.4 ? 0.661069 : (vdd > 1.55 ? 0.538414 : 0.609301)}
.nodeset v(xps.vbp)={vdd < 1.4 ? 0.560216 : (vdd > 1.55 ? 0.938226 : 0.76472)}
.nodeset v(xps.vmax)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.vmax_detect)={vdd < 1.4 ? 2.08414 : (vdd > 1.55 ? 1.99636 : 2.04356)}
.nodeset v(xps.vmax_gate_vin)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.vmax_gate_vout)={vdd < 1.4 ? 1.89364e-09 : (vdd > 1.55 ? 6.69961e-08 : 0)}
.nodeset v(xps.vmax_hyst)={vdd < 1.4 ? 0.251419 : (vdd > 1.55 ? 0.320053 : 0.333054)}
.nodeset v(xps.vmax_pick_vin)={vdd < 1.4 ? 2.08796e-08 : (vdd > 1.55 ? 2.97771e-07 : 2.55712e-09)}
.nodeset v(xps.vmax_pick_vout)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.vmax_ref)={vdd < 1.4 ? 0.560215 : (vdd > 1.55 ? 0.93823 : 0.764719)}
.nodeset v(xps.vmax_source)={vdd < 1.4 ? 2.10224 : (vdd > 1.55 ? 2.05624 : 2.07699)}
.nodeset v(xps.xcfly.1)={vdd < 1.4 ? 0.95558 : (vdd > 1.55 ? 0.944802 : 0.928544)}
.nodeset v(xps.xcout.1)={vdd < 1.4 ? 2.19248 : (vdd > 1.55 ? 2.19268 : 2.19267)}
.nodeset v(xps.xrb.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrn.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrni1.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrni2.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrp.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrpi1.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrpi2.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xps.xrs.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xsc.bias)={vdd < 1.4 ? 0.60233 : (vdd > 1.55 ? 1.04366 : 0.835258)}
.nodeset v(xsc.decide)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xsc.ena_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73338e-08 : 0)}
.nodeset v(xsc.hyst)={vdd < 1.4 ? 0.76921 : (vdd > 1.55 ? 0.639744 : 0.722878)}
.nodeset v(xsc.latch_a)={vdd < 1.4 ? 8.01405e-09 : (vdd > 1.55 ? 2.41679e-06 : 7.39595e-08)}
.nodeset v(xsc.latch_b)={vdd < 1.4 ? 1.08 : (vdd > 1.55 ? 1.32 : 1.2)}
.nodeset v(xsc.mirror)={vdd < 1.4 ? 0.756833 : (vdd > 1.55 ? 0.601061 : 0.689533)}
.nodeset v(xsc.node_a)={vdd < 1.4 ? 0.339828 : (vdd > 1.55 ? 0.28398 : 0.319236)}
.nodeset v(xsc.node_b)={vdd < 1.4 ? 0.325613 : (vdd > 1.55 ? 0.274014 : 0.306883)}
.nodeset v(xsc.out)={vdd < 1.4 ? 0.0765031 : (vdd > 1.55 ? 0.102447 : 0.0865988)}
.nodeset v(xsc.out_full)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73347e-08 : 0)}
.nodeset v(xsc.request)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xsc.request_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73339e-08 : 0)}
.nodeset v(xsc.request_mid)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xsc.run)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xsc.run_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 2.73339e-08 : 0)}
.nodeset v(xsc.tail)={vdd < 1.4 ? 1.04384 : (vdd > 1.55 ? 0.85144 : 0.960684)}
.nodeset v(xsc.tail2)={vdd < 1.4 ? 1.10188 : (vdd > 1.55 ? 0.861288 : 1.00113)}
.nodeset v(xsc.xra.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xsc.xrb.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.bank_gate)={vdd < 1.4 ? 0.644667 : (vdd > 1.55 ? 0.480795 : 0.574097)}
.nodeset v(xvi.bank_n)={vdd < 1.4 ? 0.872724 : (vdd > 1.55 ? 0.737965 : 0.812769)}
.nodeset v(xvi.bank_p)={vdd < 1.4 ? 0.455947 : (vdd > 1.55 ? 0.854629 : 0.673285)}
.nodeset v(xvi.cascode_gate)={vdd < 1.4 ? 1.1122 : (vdd > 1.55 ? 1.00676 : 1.06356)}
.nodeset v(xvi.clamp_foot)={vdd < 1.4 ? 0.3104 : (vdd > 1.55 ? 0.32962 : 0.386546)}
.nodeset v(xvi.clamp_ref)={vdd < 1.4 ? 0.937815 : (vdd > 1.55 ? 0.775242 : 0.867235)}
.nodeset v(xvi.clamp_tail)={vdd < 1.4 ? 0.997651 : (vdd > 1.55 ? 1.01852 : 0.555732)}
.nodeset v(xvi.en_b)={vdd < 1.4 ? 2.06535e-09 : (vdd > 1.55 ? 3.97996e-06 : 8.0516e-08)}
.nodeset v(xvi.ena_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 5.58171e-08 : 0)}
.nodeset v(xvi.linear_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 5.25042e-08 : 0)}
.nodeset v(xvi.mirror_gate)={vdd < 1.4 ? 0.453673 : (vdd > 1.55 ? 0.879301 : 0.681333)}
.nodeset v(xvi.ota_mirror)={vdd < 1.4 ? 0.725473 : (vdd > 1.55 ? 0.575088 : 0.66025)}
.nodeset v(xvi.ota_out)={vdd < 1.4 ? 1.01258 : (vdd > 1.55 ? 0.851624 : 0.941352)}
.nodeset v(xvi.ota_tail)={vdd < 1.4 ? 1.17118 : (vdd > 1.55 ? 1.11483 : 1.1599)}
.nodeset v(xvi.r1_mid)={vdd < 1.4 ? 0.14892 : (vdd > 1.55 ? 0.148996 : 0.148991)}
.nodeset v(xvi.ref_drain)={vdd < 1.4 ? 1.07715 : (vdd > 1.55 ? 0.833791 : 0.970065)}
.nodeset v(xvi.ref_gate)={vdd < 1.4 ? 0.731397 : (vdd > 1.55 ? 0.579344 : 0.665197)}
.nodeset v(xvi.rep_source)={vdd < 1.4 ? 0.239875 : (vdd > 1.55 ? 0.235387 : 0.238478)}
.nodeset v(xvi.rest_m)={vdd < 1.4 ? 0.429839 : (vdd > 1.55 ? 0.852959 : 0.663868)}
.nodeset v(xvi.shift)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xvi.shift_b)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.48925e-09 : 0)}
.nodeset v(xvi.stage_source)={vdd < 1.4 ? 0.291667 : (vdd > 1.55 ? 0.227886 : 0.264019)}
.nodeset v(xvi.start_sense)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xvi.start_supply)={vdd < 1.4 ? 1.34976 : (vdd > 1.55 ? 1.59975 : 1.49976)}
.nodeset v(xvi.sum_d)={vdd < 1.4 ? 0.692907 : (vdd > 1.55 ? 0.512858 : 0.60909)}
.nodeset v(xvi.sum_p)={vdd < 1.4 ? 0.538669 : (vdd > 1.55 ? 0.953999 : 0.764546)}
.nodeset v(xvi.threshold)={vdd < 1.4 ? 0.375353 : (vdd > 1.55 ? 0.414785 : 0.39104)}
.nodeset v(xvi.threshold_skip)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 1.05182e-06 : 9.15446e-09)}
.nodeset v(xvi.vi_bottom)={vdd < 1.4 ? 0.00206124 : (vdd > 1.55 ? 0.00228221 : 0.00204678)}
.nodeset v(xvi.vi_drain_d)={vdd < 1.4 ? 0.837496 : (vdd > 1.55 ? 0.512862 : 0.609409)}
.nodeset v(xvi.vi_drain_m)={vdd < 1.4 ? 0.458325 : (vdd > 1.55 ? 0.844148 : 0.666965)}
.nodeset v(xvi.vi_source_d)={vdd < 1.4 ? 0.190846 : (vdd > 1.55 ? 0.211558 : 0.205468)}
.nodeset v(xvi.vi_source_m)={vdd < 1.4 ? 0.188981 : (vdd > 1.55 ? 0.213179 : 0.205752)}
.nodeset v(xvi.vr1)={vdd < 1.4 ? 0.297841 : (vdd > 1.55 ? 0.297992 : 0.297982)}
.nodeset v(xvi.xcota.1)={vdd < 1.4 ? 1.01258 : (vdd > 1.55 ? 0.851624 : 0.941352)}
.nodeset v(xvi.xr1a.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr1b.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr2_d.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr2_m.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr_bias.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr_rep.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
.nodeset v(xvi.xr_stage.dt)={vdd < 1.4 ? 0 : (vdd > 1.55 ? 0 : 0)}
