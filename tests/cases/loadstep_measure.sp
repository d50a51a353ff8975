* loadstep measurement known answer
.param d0 = 0.120 d1 = 0.080 d2 = 0.060 d3 = 0.040

* levels of 1.400, 1.405, 1.395 and 1.410 V before the four steps
* dips of d0 to d3 volts 50 ns after each step
vlevel vout 0 pwl(0 1.400
+ 1030.0n 1.400 1050.0n {1.400-d0} 1070.0n 1.400
+ 1450.0n 1.400 1500.0n 1.405
+ 1831.3n 1.405 1851.3n {1.405-d1} 1871.3n 1.405
+ 2251.3n 1.405 2301.3n 1.395
+ 2632.6n 1.395 2652.6n {1.395-d2} 2672.6n 1.395
+ 3052.6n 1.395 3102.6n 1.410
+ 3433.9n 1.410 3453.9n {1.410-d3} 3473.9n 1.410
+ 4.3u 1.410)

.control
save vout
tran 100p 4.3u
.endc
.end
