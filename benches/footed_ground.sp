footed_ground: settled cells' ground of the analog macro in retention, all 0 and all 1, from a DC sweep

* The footed ground takes hours to settle at the cold corners, far beyond a
* transient, and the plain operating point of the whole array fails to
* converge. So the ground is held by a source and swept, and the settled
* level is where the source carries no current, with the footer and clamp
* taking exactly what the cells leak. The high node of every cell is tied to
* vdda, where a settled cell holds it, so that each sweep has one solution.
* The logic is replaced by kit tie-low cells on every output, as the real logic
* leaves them with ret high and clk stopped low.
.include $ROOT/benches/retained_logic.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/macro_harness.inc

* inputs of the logic, which the retained logic leaves unread
vclk clk 0 0
vrst_n rst_n 0 {vdd}
vret ret 0 {vdd}
vce ce 0 0
vwe we 0 0
vaddr0 addr0 0 0
vaddr1 addr1 0 0
vaddr2 addr2 0 0
vaddr3 addr3 0 0
vdin0 din0 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0
vdin4 din4 0 0
vdin5 din5 0 0
vdin6 din6 0 0
vdin7 din7 0 0
vdin8 din8 0 0
vdin9 din9 0 0
vdin10 din10 0 0
vdin11 din11 0 0
vdin12 din12 0 0
vdin13 din13 0 0
vdin14 din14 0 0
vdin15 din15 0 0

* a second macro on the same pins holds all 1 while xm holds all 0
xm1 clk rst_n ret ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7
+ dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15
+ vref vdda vddd 0 leoretain

* sweep sources on the cells' grounds, each swept while the other holds
vground0 xm.xarray.vgnd 0 0.15
vground1 xm1.xarray.vgnd 0 0.15

* high nodes, 0 V sources from vdda
.include $ROOT/benches/stimulus/footed_ground_state.inc
.option klu

.control
set num_threads=1
save vground0#branch vground1#branch vdda
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = $&row
    set c = $&column
    save xm.xarray.xcell_{$r}_{$c}_q xm.xarray.xcell_{$r}_{$c}_qb
    save xm1.xarray.xcell_{$r}_{$c}_q xm1.xarray.xcell_{$r}_{$c}_qb
    let column = column + 1
  end
  let row = row + 1
end

let railed = 1
let crossed = 1
let worst_ground = 0
let state = 0
while state lt 2
  if state eq 0
    set m = xm
    dc vground0 0 0.3 0.002
  else
    set m = xm1
    dc vground1 0 0.3 0.002
  end
  set s = $&state
  let supply = v(vdda)[0]

  * the source sinks the cells' leakage below the settled level and feeds
  * the clamp above it
  let ground = -1
  meas dc ground when i(vground{$s})=0 cross=1
  if (ground le 0) or (ground ge 0.3)
    let crossed = 0
  end

  * Every latch must be decided at that level: its own low node, driven from
  * the tied high node, under half of vdd. The low node of a LECTOR cell sits
  * above vgnd by the drop of its NMOS LECTOR device, which passes the off
  * pull-up's current in subthreshold, so it is printed as lift.
  let lift = 0
  let row = 0
  while row lt 16
    let column = 0
    while column lt 16
      set r = $&row
      set c = $&column
      if state eq 0
        set n = q
      else
        set n = qb
      end
      let low = -1
      meas dc low find v({$m}.xarray.xcell_{$r}_{$c}_{$n}) when i(vground{$s})=0 cross=1
      if (low lt 0) or (low gt supply / 2)
        let railed = 0
      end
      let lift = (lift + (low - ground) + abs(lift - (low - ground))) / 2
      let column = column + 1
    end
    let row = row + 1
  end

  echo "vgnd_{$s}_v = $&ground"
  echo "low_node_lift_{$s}_v = $&lift"
  let worst_ground = (worst_ground + ground + abs(worst_ground - ground)) / 2
  let state = state + 1
end
rusage time

if railed and crossed
  echo "vgnd_v = $&worst_ground"
else
  echo "error: no settled level below 0.3 V, or a latch is undecided there; no vgnd_v"
end
.endc
.end
