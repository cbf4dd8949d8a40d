pair sizing: one-device gate noise at 1 MHz
* ==============================================================================
* device_noise.sp   Input-referred noise of one pair device
* ==============================================================================

.include corner.spice

.param lch = 1.8
.param wch = 400
.param nfing = 32
.param idev = 300u
.param vdrain = 0.3

* ------------------------------------------------------------------------------
* Replica sets the gate bias
* ------------------------------------------------------------------------------

* The amplifier holds the replica drain at the test drain voltage.
ireplica 0 nrep {idev}
eservo nrepgate 0 nrep nvd 100
vvd nvd 0 {vdrain}
xreplica nrep nrepgate 0 0 sky130_fd_pr__nfet_01v8 L={lch} W={wch} nf={nfing}
+ ad={int((nfing+1)/2)*wch/nfing*0.29} pd={2*int((nfing+1)/2)*(wch/nfing+0.29)}
+ as={int((nfing+2)/2)*wch/nfing*0.29} ps={2*int((nfing+2)/2)*(wch/nfing+0.29)}
+ nrd={0.29/wch} nrs={0.29/wch} sa=0 sb=0 sd=0

* The choke and the large capacitor keep the replica's noise off the gate.
lchoke nrepgate nhold 1e6
chold nhold 0 1
vin ngate nhold dc 0 ac 1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

vdrain ndrain 0 {vdrain}
xdut ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 L={lch} W={wch} nf={nfing}
+ ad={int((nfing+1)/2)*wch/nfing*0.29} pd={2*int((nfing+1)/2)*(wch/nfing+0.29)}
+ as={int((nfing+2)/2)*wch/nfing*0.29} ps={2*int((nfing+2)/2)*(wch/nfing+0.29)}
+ nrd={0.29/wch} nrs={0.29/wch} sa=0 sb=0 sd=0
hsense nout 0 vdrain 1k

.options klu=0 reltol=1e-6

.control
set num_threads=1
foreach len $lengths
 foreach wid $widths
  foreach cur $currents
    alterparam lch = $len
    alterparam wch = $wid
    alterparam idev = {$cur}u
    reset
    op
    let gm  = @m.xdut.msky130_fd_pr__nfet_01v8[gm]
    let id  = @m.xdut.msky130_fd_pr__nfet_01v8[id]
    let cgg = @m.xdut.msky130_fd_pr__nfet_01v8[cgg]
    let gm_ms  = gm * 1e3
    let id_ua  = id * 1e6
    let gm_id  = gm / id
    let cgg_pf = cgg * 1e12
    set gm = "$&gm"
    set row = "$len $wid $cur $&id_ua $&gm_ms $&gm_id $&cgg_pf"
    noise v(nout) vin lin 1 1e6 1e6 1
    let gain = 1k * $gm
    let thermal_nv = 1e9 * onoise.m.xdut.msky130_fd_pr__nfet_01v8.id / gain
    let flicker_nv = 1e9 * onoise.m.xdut.msky130_fd_pr__nfet_01v8.1overf / gain
    let total_nv   = 1e9 * onoise.m.xdut.msky130_fd_pr__nfet_01v8 / gain
    echo "noise $row $&thermal_nv $&flicker_nv $&total_nv"
  end
 end
end
.endc

.end
