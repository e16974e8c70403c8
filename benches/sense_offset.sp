keyram sense offset: input-referred offset of 32 sense amplifiers, each found by bisection of the bitline split
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* one column's sense amplifier on precharged bitlines
* The split source sets BL minus BLB, and only the bitline on the low side is lowered, as a cell
* would pull it. The 5 kohm source leaves kickback from the input pair on the bitline for about
* the length of the decision, as on a bitline whose wordline closes when SAE fires.
.subckt sense_column vdd lower sae q
vsplit split 0 0
bbl bl_source 0 v = v(vdd) - v(lower) * max(-v(split), 0)
bblb blb_source 0 v = v(vdd) - v(lower) * max(v(split), 0)
rbl bl_source bl 5k
rblb blb_source blb 5k
cbl bl 0 25f
cblb blb 0 25f
xinput vdd 0 sae bl blb dil dir keyram_sense_input
xsense vdd 0 dil dir q keyram_sense
* Without these guesses the operating point fell back to gmin stepping at ss, sf and fs, which
* drops nodesets and leaves the output latches in either state.
.nodeset v(dil)={vdd} v(dir)={vdd} v(xinput.tail)={0.9*vdd}
.nodeset v(xsense.top)={0.07*vdd} v(xsense.outl)=0 v(xsense.outr)=0 v(xsense.setn)={vdd} v(xsense.resetn)={vdd}
.nodeset v(xsense.hold)={vdd} v(xsense.holdb)=0 v(xsense.holdn)={0.85*vdd} v(xsense.holdbn)=0
cq q 0 10f
.ends sense_column

* SAE driver as in the control block, one for 16 columns, with the SAE wire
.subckt sae_driver vdd in sae
xfirst_p sae_b in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfirst_n sae_b in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlast_p sae sae_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xlast_n sae sae_b 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
cwire sae 0 12f
.ends sae_driver

* split applied from 0.2 to 0.7 ns, SAE from 1.2 ns
vlower lower 0 pwl(0 0 0.2n 0 0.7n 1)
vsae_in sae_in 0 pwl(0 0 1.2n 0 1.3n {vdd})
rsae_in sae_in sae_gate 500
xdriver0 vdd sae_gate sae0 sae_driver
xdriver1 vdd sae_gate sae1 sae_driver

xcolumn0 vdd lower sae0 q0 sense_column
xcolumn1 vdd lower sae0 q1 sense_column
xcolumn2 vdd lower sae0 q2 sense_column
xcolumn3 vdd lower sae0 q3 sense_column
xcolumn4 vdd lower sae0 q4 sense_column
xcolumn5 vdd lower sae0 q5 sense_column
xcolumn6 vdd lower sae0 q6 sense_column
xcolumn7 vdd lower sae0 q7 sense_column
xcolumn8 vdd lower sae0 q8 sense_column
xcolumn9 vdd lower sae0 q9 sense_column
xcolumn10 vdd lower sae0 q10 sense_column
xcolumn11 vdd lower sae0 q11 sense_column
xcolumn12 vdd lower sae0 q12 sense_column
xcolumn13 vdd lower sae0 q13 sense_column
xcolumn14 vdd lower sae0 q14 sense_column
xcolumn15 vdd lower sae0 q15 sense_column
xcolumn16 vdd lower sae1 q16 sense_column
xcolumn17 vdd lower sae1 q17 sense_column
xcolumn18 vdd lower sae1 q18 sense_column
xcolumn19 vdd lower sae1 q19 sense_column
xcolumn20 vdd lower sae1 q20 sense_column
xcolumn21 vdd lower sae1 q21 sense_column
xcolumn22 vdd lower sae1 q22 sense_column
xcolumn23 vdd lower sae1 q23 sense_column
xcolumn24 vdd lower sae1 q24 sense_column
xcolumn25 vdd lower sae1 q25 sense_column
xcolumn26 vdd lower sae1 q26 sense_column
xcolumn27 vdd lower sae1 q27 sense_column
xcolumn28 vdd lower sae1 q28 sense_column
xcolumn29 vdd lower sae1 q29 sense_column
xcolumn30 vdd lower sae1 q30 sense_column
xcolumn31 vdd lower sae1 q31 sense_column

.control
set num_threads=1
let count = 32
let bracket = 0.1
let steps = 11

* bisection of every column at once
* Q is high when BL minus BLB is above the offset. Eleven halvings of the 200 mV bracket leave
* 0.1 mV, and the offset is taken at the middle of the last interval.
let low = -bracket * unitvec(count)
let high = bracket * unitvec(count)
let undecided = 0
let sae_rise_ps = 0
let step = 0
while step lt steps
  let middle = (low + high) / 2
  let i = 0
  while i lt count
    let split = middle[i]
    alter @v.xcolumn{$&i}.vsplit[dc] = $&split
    let i = i + 1
  end

  save v(vdd) v(sae0) v(sae1)
  let i = 0
  while i lt count
    save v(q$&i)
    let i = i + 1
  end
  tran 20p 4n

  let last = length(time) - 1
  let supply = v(vdd)[last]
  if step eq 0
    meas tran sae_10 when v(sae0)=0.1*supply rise=1
    meas tran sae_90 when v(sae0)=0.9*supply rise=1
    let sae_rise_ps = 1e12 * (sae_90 - sae_10)
  end
  let i = 0
  while i lt count
    let q_end = v(q$&i)[last]
    if q_end gt supply / 2
      let high[i] = middle[i]
    else
      let low[i] = middle[i]
    end
    if abs(q_end - supply / 2) lt 0.3 * supply
      let undecided = undecided + 1
    end
    let i = i + 1
  end
  destroy all
  let step = step + 1
end

* figures
let offset_mv = 500 * (low + high)
let offset_mean_mv = mean(offset_mv)
let offset_sigma_mv = sqrt(mean((offset_mv - offset_mean_mv)^2) * count / (count - 1))
let offset_max_mv = vecmax(abs(offset_mv))
let resolution_mv = 1000 * (high[0] - low[0])
let at_bracket = 0
let i = 0
while i lt count
  if abs(offset_mv[i]) gt 1000 * bracket - resolution_mv
    let at_bracket = at_bracket + 1
  end
  let i = i + 1
end
print offset_mv
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "resolution_mv = $&resolution_mv"
echo "at_bracket = $&at_bracket"
echo "undecided_reads = $&undecided"
echo "sae_rise_ps = $&sae_rise_ps"
rusage totiter traniter tranpoints
.endc
.end
