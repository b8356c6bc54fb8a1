startup: bias start-up on a fast (1 us) and a slow (100 us) supply ramp

.param tf = 1u
.param ts = 100u

* FAST RAMP
vsf  vdf0 0 pwl(0 0 1u 0 {1u + tf} {vdd})
rsf  vdf0 vddf 0.5
vmcf vddf vcf 0
xbf  ibnf vcf 0 bias
vmf  ldf ibnf 0
xlf  ldf ldf vddf vddf sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* SLOW RAMP
vss0 vds0 0 pwl(0 0 1u 0 {1u + ts} {vdd})
rss  vds0 vdds 0.5
vmcs vdds vcs 0
xbs  ibns vcs 0 bias
vms  lds ibns 0
xls  lds lds vdds vdds sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* RLEG COPY
* (rhigh 0.5 um x 5 um) with 10 mV across it, at the supply's potential
vrt  vddf rt 0.01
xrt  rt vddf 0 rhigh w=0.5u l=5u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 121u
let vfin = v(vddf)[length(time) - 1]
let iff = i(vmf)
let iss = i(vms)
meas tran iff_end avg iff from=118u to=121u
meas tran iss_end avg iss from=118u to=121u
* time VDD reaches 90 % (each ramp), time Iref last crosses 90 % of its end value
let tvf = -1
let tvs = -1
let tif = -1
let tis = -1
let lvl = 0.9 * vfin
meas tran tvf when v(vddf)=$&lvl rise=1
meas tran tvs when v(vdds)=$&lvl rise=1
let lf = 0.9 * iff_end
let ls = 0.9 * iss_end
meas tran tif when iff=$&lf cross=last
meas tran tis when iss=$&ls cross=last
if tvf lt 0
  echo "error: fast ramp never reached 90 %"
end
if tvs lt 0
  echo "error: slow ramp never reached 90 %"
end
if tif lt 0
  echo "error: fast-ramp Iref never reached 90 %"
end
if tis lt 0
  echo "error: slow-ramp Iref never reached 90 %"
end
let stf = tif - tvf
let sts = tis - tvs
if stf lt 0
  let stf = 0
end
if sts lt 0
  let sts = 0
end
let st = stf
if sts gt st
  let st = sts
end
let a = st * 1e6
echo "start_us = $&a"
let a = stf * 1e6
echo "start_fast_us = $&a"
let a = sts * 1e6
echo "start_slow_us = $&a"
let ir = iff_end
if iss_end lt ir
  let ir = iss_end
end
let a = ir * 1e6
echo "iref_ua = $&a"
let a = (iff_end / 10u - 1) * 100
echo "iref_err_pct = $&a"
* start-up leg current
meas tran irt avg i(vrt) from=118u to=121u
let rleg = 0.01 / abs(irt)
let dlf = v(xbf.vbp) - v(xbf.nleg)
let dls = v(xbs.vbp) - v(xbs.nleg)
meas tran vlf avg dlf from=118u to=121u
meas tran vls avg dls from=118u to=121u
let lg = vlf
if vls gt lg
  let lg = vls
end
let a = lg / rleg * 1e9
echo "leg_na = $&a"
meas tran idf avg i(vmcf) from=118u to=121u
let a = (idf + iff_end) * 1e6
echo "idd_ua = $&a"
meas tran vbpf avg v(xbf.vbp) from=118u to=121u
meas tran vbnf avg v(xbf.vbn) from=118u to=121u
meas tran vnxf avg v(xbf.nx) from=118u to=121u
.endc
.end
