* load step measurement known answer
.param d0 = 120m d1 = 80m d2 = 60m d3 = 40m
.param o0 = 30m o1 = 50m o2 = 70m o3 = 90m
.param start0 = 500n start1 = 951.3n start2 = 1402.6n start3 = 1853.9n release = 225n

* Before step k at startk VOUT holds 1.400, 1.405, 1.395 or 1.410 V, dips by
* dk 50 ns after it, and holds 3 mV lower from 110 ns until the release. It then
* rises by ok above that level 50 ns after the release and reaches the next
* level 110 ns after it.
vlevel vout 0 pwl(0 0 30n 0 300n 1.400
+ {start0} 1.400 {start0 + 50n} {1.400 - d0} {start0 + 110n} 1.397 {start0 + release} 1.397
+ {start0 + release + 50n} {1.397 + o0} {start0 + release + 110n} 1.405
+ {start1} 1.405 {start1 + 50n} {1.405 - d1} {start1 + 110n} 1.402 {start1 + release} 1.402
+ {start1 + release + 50n} {1.402 + o1} {start1 + release + 110n} 1.395
+ {start2} 1.395 {start2 + 50n} {1.395 - d2} {start2 + 110n} 1.392 {start2 + release} 1.392
+ {start2 + release + 50n} {1.392 + o2} {start2 + release + 110n} 1.410
+ {start3} 1.410 {start3 + 50n} {1.410 - d3} {start3 + 110n} 1.407 {start3 + release} 1.407
+ {start3 + release + 50n} {1.407 + o3} {start3 + release + 110n} 1.410
+ {start3 + 2*release + 100n} 1.410)

* supply and corner probe
btemp temp_probe 0 v=temper
vsupply vin 0 1.8
vdec dec 0 0

.control
set noaskquit
set num_threads=1
save vout dec temp_probe vin
.endc
.end
