pair sizing: differential pair dc transfer
* ==============================================================================
* pair_transfer.sp   DC transfer of the candidate pair
* ==============================================================================

.include corner.spice

.param lch = 1.8
.param wch = 400
.param nfing = 32
.param idev = 300u
.param vgate = 1.0
.param vdrain = 0.5

* ------------------------------------------------------------------------------
* Pair with an ideal tail
* ------------------------------------------------------------------------------

vcm  ncm 0 {vgate}
vid  nid 0 0
egp  ngp ncm nid 0 0.5
egn  ngn ncm nid 0 -0.5

vdp  ndp 0 {vdrain}
vdn  ndn 0 {vdrain}
xm1  ndp ngp ntail 0 sky130_fd_pr__nfet_01v8 L={lch} W={wch} nf={nfing}
+ ad={int((nfing+1)/2)*wch/nfing*0.29} pd={2*int((nfing+1)/2)*(wch/nfing+0.29)}
+ as={int((nfing+2)/2)*wch/nfing*0.29} ps={2*int((nfing+2)/2)*(wch/nfing+0.29)}
+ nrd={0.29/wch} nrs={0.29/wch} sa=0 sb=0 sd=0
xm2  ndn ngn ntail 0 sky130_fd_pr__nfet_01v8 L={lch} W={wch} nf={nfing}
+ ad={int((nfing+1)/2)*wch/nfing*0.29} pd={2*int((nfing+1)/2)*(wch/nfing+0.29)}
+ as={int((nfing+2)/2)*wch/nfing*0.29} ps={2*int((nfing+2)/2)*(wch/nfing+0.29)}
+ nrd={0.29/wch} nrs={0.29/wch} sa=0 sb=0 sd=0
itail ntail 0 {2*idev}

.options reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
foreach len $lengths
 foreach wid $widths
  foreach cur $currents
    alterparam lch = $len
    alterparam wch = $wid
    alterparam idev = {$cur}u
    reset
    op
    let vtail = v(ntail)
    let vgs   = v(ngp) - v(ntail)
    echo "bias $len $wid $cur $&vtail $&vgs"
    dc vid -0.02 0.02 0.0005
    let iout = i(vdn) - i(vdp)
    wrdata transfer_{$len}_{$wid}_{$cur}.txt iout
  end
 end
end
.endc

.end
