* fendram sense offset

.include ../ip/fendram_sense.spice

.param vdd=1.8
.param diff=0
.param common=0.15

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* bitlines, stepped by common and diff
vtop top_source 0 pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd-common+diff/2000})
vbottom bottom_source 0 pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd-common-diff/2000})
vidle idle_source 0 pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd-common})
rtop top_source RBLT0 2k
ctop RBLT0 VSS 30f
rbottom bottom_source RBLB0 2k
cbottom RBLB0 VSS 30f
ridle idle_source RBL_IDLE 1k
cidle RBL_IDLE VSS 60f

* control drivers
vspre spre_in 0 pwl(0 0 0.3n 0 0.4n {vdd})
vsae sae_in 0 pwl(0 0 2.2n 0 2.3n {vdd})
viso iso_in 0 pwl(0 0 2.2n 0 2.3n {vdd})
viso_n iso_n_in 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0)
* top-half read
vrdt rdt_in 0 {vdd}
vrdb rdb_in 0 0
xspre spre_in VSS VSS VDD VDD SPRE_N sky130_fd_sc_hd__buf_2
xsae sae_in VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_2
xiso iso_in VSS VSS VDD VDD ISO sky130_fd_sc_hd__buf_2
xiso_n iso_n_in VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__buf_2
xrdt rdt_in VSS VSS VDD VDD RDT sky130_fd_sc_hd__buf_2
xrdb rdb_in VSS VSS VDD VDD RDB sky130_fd_sc_hd__buf_2

* column 0 under test
xdut RBLT0 RBL_IDLE RBLB0 RBL_IDLE Q0 Q1 SAE ISO ISO_N SPRE_N RDT RDB VDD VSS fendram_sense_pair

* next stage
xnext0 VSS Q0 VSS VSS VDD VDD next0 sky130_fd_sc_hd__dfxtp_1
xnext1 VSS Q1 VSS VSS VDD VDD next1 sky130_fd_sc_hd__dfxtp_1
croute0 Q0 VSS 15f
croute1 Q1 VSS 15f

.control
set num_threads=1
save v(rblt0) v(rblb0) v(xdut.xcolumn0.st) v(xdut.xcolumn0.sb) v(xdut.xcolumn0.tlow) v(xdut.xcolumn0.blow) v(sae) v(q0) v(vdd)

* flip point search
let diff = 0
let step = 32
let count = 0
let broken = 0
while count < 6
  alterparam diff = $&diff
  reset
  * Turn bypass off after every reset, which reloads the configuration's bypass=1, because
  * with bypass a coarse step once decided a latch the other way from the circuit.
  option bypass=0
  echo "step $&count: device bypass $bypass"
  tran 5p 5n 0 20p

  * check inputs before SAE
  * Allow 3 mV, because the latch pfets leak up to about 1 uA into each input at 85 C, which
  * moves the inputs by about 1 mV through the 2 kohm source.
  let settled = time le 2.15e-9
  let before = mean(settled) * length(settled) - 1
  let applied = (v(rblt0)[before] - v(rblb0)[before]) * 1000
  if abs(applied - diff) > 3
    echo "error: $&applied mV reached the inputs instead of $&diff mV"
    let broken = 1
    break
  end

  * check sense nodes 1.8 ns after SAE
  let resolved = time le 4e-9
  let then = mean(resolved) * length(resolved) - 1
  let top = v(xdut.xcolumn0.st)[then]
  let bottom = v(xdut.xcolumn0.sb)[then]
  let supply = v(vdd)[then]
  if abs(top - bottom) < 0.8 * supply
    echo "error: sense nodes unresolved at $&diff mV (ST0 $&top V, SB0 $&bottom V)"
    let broken = 1
    break
  end

  * Check Q at the end, 1 ns after the nodes' deadline, because an input within a few mV of
  * the flip point can take 1.7 ns to resolve at ss.
  let last = length(time) - 1
  let reference = v(xdut.xcolumn0.sb)[last]
  let output = v(q0)[last]
  if (output > supply / 2) ne (reference > supply / 2)
    echo "error: Q0 at $&output V does not follow SB0 at $&reference V"
    let broken = 1
    break
  end

  * check winner's inverter
  let resolving = time ge 2.2e-9
  let winner_inverter = v(xdut.xcolumn0.tlow) * resolving
  if top < bottom
    let winner_inverter = v(xdut.xcolumn0.blow) * resolving
  end
  let wrong = vecmax(winner_inverter)
  if wrong > supply / 2
    echo "error: the winning node's inverter reached $&wrong V at $&diff mV"
    let broken = 1
    break
  end

  * step toward flip point
  if top > bottom
    echo "step $&count: $&diff mV, top wins"
    let diff = diff - step
  else
    echo "step $&count: $&diff mV, bottom wins"
    let diff = diff + step
  end
  let step = step / 2
  let count = count + 1
end

if broken
  quit 1
end
echo "offset_mv = $&diff"
.endc

.end
