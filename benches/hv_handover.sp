hv_handover: passive handover from the ground path to the anode at 248 uA
* ------------------------------------------------------------------------------
* hv_handover.sp  passive-phase handover of E0 from ground to VSTIM
* ------------------------------------------------------------------------------
.param vdd=1.8 vstim=6.0
.param tclk=73.746n treset=20 thand=30
.param nfast=0 nground=8 idac=248u

* Supplies
vvdd   vdd   0 {vdd}
vvstim vstim 0 {vstim}

* Reference
iiref  0 iref 5u
xref   iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Logic outputs
* E0 is grounded and E1 selected, as in PH_B_PASSIVE before DROPOUT. The
* dividers are restored first. A0 rises at the handover start, F0 stays on for
* nfast clocks and G0 falls nground clocks later.
.param th={thand*tclk} tf={max(thand+nfast, thand+0.1)*tclk} tg={(thand+nground)*tclk}
vrdiv  rsrc  0 pwl(0 {vdd} {treset*tclk} {vdd} {treset*tclk+2n} 0)
vg0    gsrc  0 pwl(0 {vdd} {tg} {vdd} {tg+2n} 0)
va0    asrc  0 pwl(0 0 {th} 0 {th+2n} {vdd})
vf0    fsrc  0 pwl(0 0 {th} 0 {th+2n} {vdd*(nfast>0)} {tf} {vdd*(nfast>0)} {tf+2n} 0)
vs1    ssrc  0 {vdd}
vlow   lsrc  0 0
rrdiv  rsrc  rdiv  100
rg0    gsrc  g0    100
ra0    asrc  a0    100
rf0    fsrc  f0    100
rs1    ssrc  s1    100
roi    ssrc  oi    100
rg1    lsrc  g1    100
rs0    lsrc  s0    100
ra1    lsrc  a1    100
rf1    lsrc  f1    100
rcsel  lsrc  csel  100
rben   lsrc  ben   100
xnonov vdd 0 g0 g1 s0 s1 a0 a1 rdiv csel ben oi
+ gd0 gd1 sd0 sd1 ad0 ad0_n ad1 ad1_n bd0 bd1 rdiv_n csel_n ben_n iref yb_nonov
* The gate of the DAC's 40 um output switch and its wire estimate
coi    oi 0 80f

* High-voltage side
xclamp vstim vstim_lo vdd 0 iref rdiv_n rg yb_clamp
xhva0  e0 ibus vdd 0 vstim rg gd0 sd0 bd0 iref yb_hva
xhva1  e1 ibus vdd 0 vstim rg gd1 sd1 bd1 iref yb_hva
xano0  e0 vstim vstim_lo 0 ad0 ad0_n f0 iref yb_anode
xano1  e1 vstim vstim_lo 0 ad1 ad1_n f1 iref yb_anode
cwibus ibus     0 200f
cwe0   e0       0 100f
cwe1   e1       0 100f
cwlo   vstim_lo 0 150f
cwrg   rg       0 80f

* Pads, load and DAC
cpad0  e0 0 1p
cpad1  e1 0 1p
vload  e1 nload 0
cload  nload e0 2.5n
idac   ibus 0 {idac}
.ic v(e1)=0.9 v(nload)=0.9 v(e0)=0

* Figures
* The slew and the load current are also read through 20 ns filters, the
* output step of the pulse testbenches, so a 1 ns switch glitch is not taken
* for a step.
bslew  slew  0 v='1e-6*ddt(v(e0))'
rslew  slew  slewf 1k
cslew  slewf 0 20p
hload  iload 0 vload 1
rload  iload iloadf 1k
cloadf iloadf 0 20p
.save v(e0) v(e1) v(ibus) v(rg) v(slewf) v(iloadf) i(vload) v(xhva0.bot) v(xhva1.bot) v(xhva0.von)
.meas tran rgon   find v(rg)        at={treset*tclk-10n}
.meas tran von    find v(xhva0.von) at={treset*tclk-10n}
.meas tran e0min  min v(e0)        from={th} to={th+6u}
.meas tran bot0   min v(xhva0.bot) from={th} to={th+6u}
.meas tran bot1   min v(xhva1.bot) from={th} to={th+6u}
.meas tran slewmx max v(slewf)     from={th} to={th+6u}
.meas tran ildmax max v(iloadf)    from={th} to={th+6u}
.meas tran ildmin min v(iloadf)    from={th} to={th+6u}
.meas tran ilrmax max i(vload)     from={th} to={th+6u}
.meas tran ilrmin min i(vload)     from={th} to={th+6u}
.meas tran e0end  find v(e0) at={th+6u}
.meas tran t1v    when v(e0)=1 rise=1 from={th}
.meas tran reset_vgs_v     param='rgon-von'
.meas tran e0_min_v        param='e0min'
.meas tran bot_min_v       param='min(bot0, bot1)'
.meas tran e0_slew_max_vus param='slewmx'
.meas tran e0_end_v        param='e0end'
.meas tran e0_1v_us        param='1e6*(t1v-th)'
.meas tran iload_dev_max_pct param='100*max(abs(ildmax+idac), abs(ildmin+idac))/idac'
.meas tran iload_dev_raw_pct param='100*max(abs(ilrmax+idac), abs(ilrmin+idac))/idac'

.options method=gear num_threads=1
.tran 2n {th+6u} 0 2n
.end
