* sleep: last write at the edge before SLEEP, 2.06 us asleep with the clock stopped, readback, seed 7004: written by scripts/gen_cases.py (generated; do not edit, run make cases)
VCLK CLK 0 pwl(0.0000n 0 39.9500n 0 40.0500n {vdd} 49.9500n {vdd} 50.0500n 0 59.9500n 0 60.0500n {vdd} 69.9500n {vdd} 70.0500n 0 2139.9500n 0 2140.0500n {vdd} 2149.9500n {vdd} 2150.0500n 0 2159.9500n 0 2160.0500n {vdd} 2169.9500n {vdd} 2170.0500n 0 2179.9500n 0 2180.0500n {vdd} 2189.9500n {vdd} 2190.0500n 0 2199.9500n 0 2200.0500n {vdd} 2209.9500n {vdd} 2210.0500n 0 2219.9500n 0 2220.0500n {vdd} 2229.9500n {vdd} 2230.0500n 0 2239.9500n 0 2240.0500n {vdd} 2249.9500n {vdd} 2250.0500n 0 2259.9500n 0 2260.0500n {vdd} 2269.9500n {vdd} 2270.0500n 0 2279.9500n 0 2280.0500n {vdd} 2289.9500n {vdd} 2290.0500n 0 2299.9500n 0 2300.0500n {vdd} 2309.9500n {vdd} 2310.0500n 0 2319.9500n 0 2320.0500n {vdd} 2329.9500n {vdd} 2330.0500n 0 2339.9500n 0 2340.0500n {vdd} 2349.9500n {vdd} 2350.0500n 0 2359.9500n 0 2360.0500n {vdd} 2369.9500n {vdd} 2370.0500n 0 2379.9500n 0 2380.0500n {vdd} 2389.9500n {vdd} 2390.0500n 0 2399.9500n 0 2400.0500n {vdd} 2409.9500n {vdd} 2410.0500n 0 2419.9500n 0 2420.0500n {vdd} 2429.9500n {vdd} 2430.0500n 0 2439.9500n 0 2440.0500n {vdd} 2449.9500n {vdd} 2450.0500n 0 2459.9500n 0 2460.0500n {vdd} 2469.9500n {vdd} 2470.0500n 0 2479.9500n 0 2480.0500n {vdd} 2489.9500n {vdd} 2490.0500n 0 2499.9500n 0 2500.0500n {vdd} 2509.9500n {vdd} 2510.0500n 0 2519.9500n 0 2520.0500n {vdd} 2529.9500n {vdd} 2530.0500n 0 2539.9500n 0 2540.0500n {vdd} 2549.9500n {vdd} 2550.0500n 0 2559.9500n 0 2560.0500n {vdd} 2569.9500n {vdd} 2570.0500n 0)
VWE WE 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd} 70.0000n {vdd} 70.1000n 0)
VSE SE 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 50.0000n {vdd} 50.1000n 0 2150.0000n 0 2150.1000n {vdd})
VVALID VALID 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd})
VADDR0 ADDR0 0 pwl(0.0000n 0)
VADDR1 ADDR1 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd} 70.0000n {vdd} 70.1000n 0)
VADDR2 ADDR2 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd} 70.0000n {vdd} 70.1000n 0)
VADDR3 ADDR3 0 pwl(0.0000n 0)
VD0 D0 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 50.0000n {vdd} 50.1000n 0 2170.0000n 0 2170.1000n {vdd} 2210.0000n {vdd} 2210.1000n 0 2350.0000n 0 2350.1000n {vdd} 2410.0000n {vdd} 2410.1000n 0 2450.0000n 0 2450.1000n {vdd} 2470.0000n {vdd} 2470.1000n 0 2490.0000n 0 2490.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0)
VD1 D1 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 50.0000n {vdd} 50.1000n 0 2150.0000n 0 2150.1000n {vdd} 2210.0000n {vdd} 2210.1000n 0 2250.0000n 0 2250.1000n {vdd} 2270.0000n {vdd} 2270.1000n 0 2350.0000n 0 2350.1000n {vdd} 2370.0000n {vdd} 2370.1000n 0 2430.0000n 0 2430.1000n {vdd} 2450.0000n {vdd} 2450.1000n 0 2470.0000n 0 2470.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0)
VD2 D2 0 pwl(0.0000n 0 2150.0000n 0 2150.1000n {vdd} 2190.0000n {vdd} 2190.1000n 0 2210.0000n 0 2210.1000n {vdd} 2250.0000n {vdd} 2250.1000n 0 2330.0000n 0 2330.1000n {vdd} 2370.0000n {vdd} 2370.1000n 0 2390.0000n 0 2390.1000n {vdd} 2430.0000n {vdd} 2430.1000n 0 2450.0000n 0 2450.1000n {vdd} 2510.0000n {vdd} 2510.1000n 0 2530.0000n 0 2530.1000n {vdd})
VD3 D3 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd} 70.0000n {vdd} 70.1000n 0 2150.0000n 0 2150.1000n {vdd} 2190.0000n {vdd} 2190.1000n 0 2250.0000n 0 2250.1000n {vdd} 2290.0000n {vdd} 2290.1000n 0 2310.0000n 0 2310.1000n {vdd} 2370.0000n {vdd} 2370.1000n 0 2410.0000n 0 2410.1000n {vdd} 2510.0000n {vdd} 2510.1000n 0)
VD4 D4 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 50.0000n {vdd} 50.1000n 0 2170.0000n 0 2170.1000n {vdd} 2250.0000n {vdd} 2250.1000n 0 2310.0000n 0 2310.1000n {vdd} 2430.0000n {vdd} 2430.1000n 0 2470.0000n 0 2470.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0)
VD5 D5 0 pwl(0.0000n 0 2210.0000n 0 2210.1000n {vdd} 2230.0000n {vdd} 2230.1000n 0 2250.0000n 0 2250.1000n {vdd} 2270.0000n {vdd} 2270.1000n 0 2290.0000n 0 2290.1000n {vdd} 2370.0000n {vdd} 2370.1000n 0 2390.0000n 0 2390.1000n {vdd} 2450.0000n {vdd} 2450.1000n 0 2490.0000n 0 2490.1000n {vdd})
VD6 D6 0 pwl(0.0000n 0 2150.0000n 0 2150.1000n {vdd} 2170.0000n {vdd} 2170.1000n 0 2230.0000n 0 2230.1000n {vdd} 2250.0000n {vdd} 2250.1000n 0 2290.0000n 0 2290.1000n {vdd} 2350.0000n {vdd} 2350.1000n 0 2390.0000n 0 2390.1000n {vdd} 2410.0000n {vdd} 2410.1000n 0 2430.0000n 0 2430.1000n {vdd} 2450.0000n {vdd} 2450.1000n 0)
VD7 D7 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 70.0000n {vdd} 70.1000n 0 2150.0000n 0 2150.1000n {vdd} 2210.0000n {vdd} 2210.1000n 0 2230.0000n 0 2230.1000n {vdd} 2250.0000n {vdd} 2250.1000n 0 2270.0000n 0 2270.1000n {vdd} 2290.0000n {vdd} 2290.1000n 0 2330.0000n 0 2330.1000n {vdd} 2350.0000n {vdd} 2350.1000n 0 2390.0000n 0 2390.1000n {vdd} 2430.0000n {vdd} 2430.1000n 0 2470.0000n 0 2470.1000n {vdd} 2490.0000n {vdd} 2490.1000n 0 2510.0000n 0 2510.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0)
VD8 D8 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 70.0000n {vdd} 70.1000n 0 2170.0000n 0 2170.1000n {vdd} 2210.0000n {vdd} 2210.1000n 0 2250.0000n 0 2250.1000n {vdd} 2350.0000n {vdd} 2350.1000n 0 2390.0000n 0 2390.1000n {vdd} 2450.0000n {vdd} 2450.1000n 0 2490.0000n 0 2490.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0)
VD9 D9 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 50.0000n {vdd} 50.1000n 0 2170.0000n 0 2170.1000n {vdd} 2270.0000n {vdd} 2270.1000n 0 2330.0000n 0 2330.1000n {vdd} 2350.0000n {vdd} 2350.1000n 0 2370.0000n 0 2370.1000n {vdd} 2390.0000n {vdd} 2390.1000n 0 2410.0000n 0 2410.1000n {vdd} 2470.0000n {vdd} 2470.1000n 0 2490.0000n 0 2490.1000n {vdd})
VD10 D10 0 pwl(0.0000n 0 30.0000n 0 30.1000n {vdd} 70.0000n {vdd} 70.1000n 0 2150.0000n 0 2150.1000n {vdd} 2170.0000n {vdd} 2170.1000n 0 2190.0000n 0 2190.1000n {vdd} 2250.0000n {vdd} 2250.1000n 0 2270.0000n 0 2270.1000n {vdd} 2290.0000n {vdd} 2290.1000n 0 2330.0000n 0 2330.1000n {vdd} 2390.0000n {vdd} 2390.1000n 0 2410.0000n 0 2410.1000n {vdd} 2430.0000n {vdd} 2430.1000n 0 2470.0000n 0 2470.1000n {vdd} 2490.0000n {vdd} 2490.1000n 0 2530.0000n 0 2530.1000n {vdd})
VD11 D11 0 pwl(0.0000n 0 50.0000n 0 50.1000n {vdd} 70.0000n {vdd} 70.1000n 0 2250.0000n 0 2250.1000n {vdd} 2310.0000n {vdd} 2310.1000n 0 2350.0000n 0 2350.1000n {vdd} 2390.0000n {vdd} 2390.1000n 0 2450.0000n 0 2450.1000n {vdd} 2470.0000n {vdd} 2470.1000n 0 2530.0000n 0 2530.1000n {vdd})
VSLEEP SLEEP 0 pwl(0.0000n {vdd} 2.0000n {vdd} 2.1000n 0 60.2000n 0 60.3000n {vdd} 2120.0000n {vdd} 2120.1000n 0)
VGUARD guard 0 pwl(0.000n 0 0.250n 0 0.500n 0 0.750n 0 1.000n 0 1.250n 0 1.500n 0 1.750n 0 2.000n 0 2.250n 0
+ 2.500n 0 2.750n 0 3.000n 0 3.250n 0 3.500n 0 3.750n 0 4.000n 0 4.250n 0 4.500n 0 4.750n 0
+ 5.000n 0 5.250n 0 5.500n 0 5.750n 0 6.000n 0 6.250n 0 6.500n 0 6.750n 0 7.000n 0 7.250n 0
+ 7.500n 0 7.750n 0 8.000n 0 8.250n 0 8.500n 0 8.750n 0 9.000n 0 9.250n 0 9.500n 0 9.750n 0
+ 10.000n 0 10.250n 0 10.500n 0 10.750n 0 11.000n 0 11.250n 0 11.500n 0 11.750n 0 12.000n 0 12.250n 0
+ 12.500n 0 12.750n 0 13.000n 0 13.250n 0 13.500n 0 13.750n 0 14.000n 0 14.250n 0 14.500n 0 14.750n 0
+ 15.000n 0 15.250n 0 15.500n 0 15.750n 0 16.000n 0 16.250n 0 16.500n 0 16.750n 0 17.000n 0 17.250n 0
+ 17.500n 0 17.750n 0 18.000n 0 18.250n 0 18.500n 0 18.750n 0 19.000n 0 19.250n 0 19.500n 0 19.750n 0
+ 20.000n 0 20.250n 0 20.500n 0 20.750n 0 21.000n 0 21.250n 0 21.500n 0 21.750n 0 22.000n 0 22.250n 0
+ 22.500n 0 22.750n 0 23.000n 0 23.250n 0 23.500n 0 23.750n 0 24.000n 0 24.250n 0 24.500n 0 24.750n 0
+ 25.000n 0 25.250n 0 25.500n 0 25.750n 0 26.000n 0 26.250n 0 26.500n 0 26.750n 0 27.000n 0 27.250n 0
+ 27.500n 0 27.750n 0 28.000n 0 28.250n 0 28.500n 0 28.750n 0 29.000n 0 29.250n 0 29.500n 0 29.750n 0
+ 30.000n 0 30.250n 0 30.500n 0 30.750n 0 31.000n 0 31.250n 0 31.500n 0 31.750n 0 32.000n 0 32.250n 0
+ 32.500n 0 32.750n 0 33.000n 0 33.250n 0 33.500n 0 33.750n 0 34.000n 0 34.250n 0 34.500n 0 34.750n 0
+ 35.000n 0 35.250n 0 35.500n 0 35.750n 0 36.000n 0 36.250n 0 36.500n 0 36.750n 0 37.000n 0 37.250n 0
+ 37.500n 0 37.750n 0 38.000n 0 38.250n 0 38.500n 0 38.750n 0 39.000n 0 39.250n 0 39.500n 0 39.750n 0
+ 40.000n 0 40.250n 0 40.500n 0 40.750n 0 41.000n 0 41.250n 0 41.500n 0 41.750n 0 42.000n 0 42.250n 0
+ 42.500n 0 42.750n 0 43.000n 0 43.250n 0 43.500n 0 43.750n 0 44.000n 0 44.250n 0 44.500n 0 44.750n 0
+ 45.000n 0 45.250n 0 45.500n 0 45.750n 0 46.000n 0 46.250n 0 46.500n 0 46.750n 0 47.000n 0 47.250n 0
+ 47.500n 0 47.750n 0 48.000n 0 48.250n 0 48.500n 0 48.750n 0 49.000n 0 49.250n 0 49.500n 0 49.750n 0
+ 50.000n 0 50.250n 0 50.500n 0 50.750n 0 51.000n 0 51.250n 0 51.500n 0 51.750n 0 52.000n 0 52.250n 0
+ 52.500n 0 52.750n 0 53.000n 0 53.250n 0 53.500n 0 53.750n 0 54.000n 0 54.250n 0 54.500n 0 54.750n 0
+ 55.000n 0 55.250n 0 55.500n 0 55.750n 0 56.000n 0 56.250n 0 56.500n 0 56.750n 0 57.000n 0 57.250n 0
+ 57.500n 0 57.750n 0 58.000n 0 58.250n 0 58.500n 0 58.750n 0 59.000n 0 59.250n 0 59.500n 0 59.750n 0
+ 60.000n 0 60.250n 0 60.500n 0 60.750n 0 61.000n 0 61.250n 0 61.500n 0 61.750n 0 62.000n 0 62.250n 0
+ 62.500n 0 62.750n 0 63.000n 0 63.250n 0 63.500n 0 63.750n 0 64.000n 0 64.250n 0 64.500n 0 64.750n 0
+ 65.000n 0 65.250n 0 65.500n 0 65.750n 0 66.000n 0 66.250n 0 66.500n 0 66.750n 0 67.000n 0 67.250n 0
+ 67.500n 0 67.750n 0 68.000n 0 68.250n 0 68.500n 0 68.750n 0 69.000n 0 69.250n 0 69.500n 0 69.750n 0
+ 70.000n 0 70.250n 0 70.500n 0 70.750n 0 71.000n 0 71.250n 0 71.500n 0 71.750n 0 72.000n 0 72.250n 0
+ 72.500n 0 72.750n 0 73.000n 0 73.250n 0 73.500n 0 73.750n 0 74.000n 0 74.250n 0 74.500n 0 74.750n 0
+ 75.000n 0 75.250n 0 75.500n 0 75.750n 0 76.000n 0 76.250n 0 76.500n 0 76.750n 0 77.000n 0 77.250n 0
+ 77.500n 0 77.750n 0 78.000n 0 78.250n 0 78.500n 0 78.750n 0 79.000n 0 79.250n 0 79.500n 0 79.750n 0
+ 80.000n 0 80.250n 0 80.500n 0 80.750n 0 81.000n 0 81.250n 0 81.500n 0 81.750n 0 82.000n 0 82.250n 0
+ 82.500n 0 82.750n 0 83.000n 0 83.250n 0 83.500n 0 83.750n 0 84.000n 0 84.250n 0 84.500n 0 84.750n 0
+ 85.000n 0 85.250n 0 85.500n 0 85.750n 0 86.000n 0 86.250n 0 86.500n 0 86.750n 0 87.000n 0 87.250n 0
+ 87.500n 0 87.750n 0 88.000n 0 88.250n 0 88.500n 0 88.750n 0 89.000n 0 89.250n 0 89.500n 0 89.750n 0
+ 90.000n 0 90.250n 0 90.500n 0 90.750n 0 91.000n 0 91.250n 0 91.500n 0 91.750n 0 92.000n 0 92.250n 0
+ 92.500n 0 92.750n 0 93.000n 0 93.250n 0 93.500n 0 93.750n 0 94.000n 0 94.250n 0 94.500n 0 94.750n 0
+ 95.000n 0 95.250n 0 95.500n 0 95.750n 0 96.000n 0 96.250n 0 96.500n 0 96.750n 0 97.000n 0 97.250n 0
+ 97.500n 0 97.750n 0 98.000n 0 98.250n 0 98.500n 0 98.750n 0 99.000n 0 99.250n 0 99.500n 0 99.750n 0
+ 100.000n 0 100.250n 0 100.500n 0 100.750n 0 101.000n 0 101.250n 0 101.500n 0 101.750n 0 102.000n 0 102.250n 0
+ 102.500n 0 102.750n 0 103.000n 0 103.250n 0 103.500n 0 103.750n 0 104.000n 0 104.250n 0 104.500n 0 104.750n 0
+ 105.000n 0 105.250n 0 105.500n 0 105.750n 0 106.000n 0 106.250n 0 106.500n 0 106.750n 0 107.000n 0 107.250n 0
+ 107.500n 0 107.750n 0 108.000n 0 108.250n 0 108.500n 0 108.750n 0 109.000n 0 109.250n 0 109.500n 0 109.750n 0
+ 110.000n 0 110.250n 0 110.500n 0 110.750n 0 111.000n 0 111.250n 0 111.500n 0 111.750n 0 112.000n 0 112.250n 0
+ 112.500n 0 112.750n 0 113.000n 0 113.250n 0 113.500n 0 113.750n 0 114.000n 0 114.250n 0 114.500n 0 114.750n 0
+ 115.000n 0 115.250n 0 115.500n 0 115.750n 0 116.000n 0 116.250n 0 116.500n 0 116.750n 0 117.000n 0 117.250n 0
+ 117.500n 0 117.750n 0 118.000n 0 118.250n 0 118.500n 0 118.750n 0 119.000n 0 119.250n 0 119.500n 0 119.750n 0
+ 120.000n 0 120.250n 0 120.500n 0 120.750n 0 121.000n 0 121.250n 0 121.500n 0 121.750n 0 122.000n 0 122.250n 0
+ 122.500n 0 122.750n 0 123.000n 0 123.250n 0 123.500n 0 123.750n 0 124.000n 0 124.250n 0 124.500n 0 124.750n 0
+ 125.000n 0 125.250n 0 125.500n 0 125.750n 0 126.000n 0 126.250n 0 126.500n 0 126.750n 0 127.000n 0 127.250n 0
+ 127.500n 0 127.750n 0 128.000n 0 128.250n 0 128.500n 0 128.750n 0 129.000n 0 129.250n 0 129.500n 0 129.750n 0
+ 130.000n 0 2119.000n 0 2119.250n 0 2119.500n 0 2119.750n 0 2120.000n 0 2120.250n 0 2120.500n 0 2120.750n 0 2121.000n 0
+ 2121.250n 0 2121.500n 0 2121.750n 0 2122.000n 0 2122.250n 0 2122.500n 0 2122.750n 0 2123.000n 0 2123.250n 0 2123.500n 0
+ 2123.750n 0 2124.000n 0 2124.250n 0 2124.500n 0 2124.750n 0 2125.000n 0 2125.250n 0 2125.500n 0 2125.750n 0 2126.000n 0
+ 2126.250n 0 2126.500n 0 2126.750n 0 2127.000n 0 2127.250n 0 2127.500n 0 2127.750n 0 2128.000n 0 2128.250n 0 2128.500n 0
+ 2128.750n 0 2129.000n 0 2129.250n 0 2129.500n 0 2129.750n 0 2130.000n 0 2130.250n 0 2130.500n 0 2130.750n 0 2131.000n 0
+ 2131.250n 0 2131.500n 0 2131.750n 0 2132.000n 0 2132.250n 0 2132.500n 0 2132.750n 0 2133.000n 0 2133.250n 0 2133.500n 0
+ 2133.750n 0 2134.000n 0 2134.250n 0 2134.500n 0 2134.750n 0 2135.000n 0 2135.250n 0 2135.500n 0 2135.750n 0 2136.000n 0
+ 2136.250n 0 2136.500n 0 2136.750n 0 2137.000n 0 2137.250n 0 2137.500n 0 2137.750n 0 2138.000n 0 2138.250n 0 2138.500n 0
+ 2138.750n 0 2139.000n 0 2139.250n 0 2139.500n 0 2139.750n 0 2140.000n 0 2140.250n 0 2140.500n 0 2140.750n 0 2141.000n 0
+ 2141.250n 0 2141.500n 0 2141.750n 0 2142.000n 0 2142.250n 0 2142.500n 0 2142.750n 0 2143.000n 0 2143.250n 0 2143.500n 0
+ 2143.750n 0 2144.000n 0 2144.250n 0 2144.500n 0 2144.750n 0 2145.000n 0 2145.250n 0 2145.500n 0 2145.750n 0 2146.000n 0
+ 2146.250n 0 2146.500n 0 2146.750n 0 2147.000n 0 2147.250n 0 2147.500n 0 2147.750n 0 2148.000n 0 2148.250n 0 2148.500n 0
+ 2148.750n 0 2149.000n 0 2149.250n 0 2149.500n 0 2149.750n 0 2150.000n 0 2150.250n 0 2150.500n 0 2150.750n 0 2151.000n 0
+ 2151.250n 0 2151.500n 0 2151.750n 0 2152.000n 0 2152.250n 0 2152.500n 0 2152.750n 0 2153.000n 0 2153.250n 0 2153.500n 0
+ 2153.750n 0 2154.000n 0 2154.250n 0 2154.500n 0 2154.750n 0 2155.000n 0 2155.250n 0 2155.500n 0 2155.750n 0 2156.000n 0
+ 2156.250n 0 2156.500n 0 2156.750n 0 2157.000n 0 2157.250n 0 2157.500n 0 2157.750n 0 2158.000n 0 2158.250n 0 2158.500n 0
+ 2158.750n 0 2159.000n 0 2159.250n 0 2159.500n 0 2159.750n 0 2160.000n 0 2160.250n 0 2160.500n 0 2160.750n 0 2161.000n 0
+ 2161.250n 0 2161.500n 0 2161.750n 0 2162.000n 0 2162.250n 0 2162.500n 0 2162.750n 0 2163.000n 0 2163.250n 0 2163.500n 0
+ 2163.750n 0 2164.000n 0 2164.250n 0 2164.500n 0 2164.750n 0 2165.000n 0 2165.250n 0 2165.500n 0 2165.750n 0 2166.000n 0
+ 2166.250n 0 2166.500n 0 2166.750n 0 2167.000n 0 2167.250n 0 2167.500n 0 2167.750n 0 2168.000n 0 2168.250n 0 2168.500n 0
+ 2168.750n 0 2169.000n 0 2169.250n 0 2169.500n 0 2169.750n 0 2170.000n 0 2170.250n 0 2170.500n 0 2170.750n 0 2171.000n 0
+ 2171.250n 0 2171.500n 0 2171.750n 0 2172.000n 0 2172.250n 0 2172.500n 0 2172.750n 0 2173.000n 0 2173.250n 0 2173.500n 0
+ 2173.750n 0 2174.000n 0 2174.250n 0 2174.500n 0 2174.750n 0 2175.000n 0 2175.250n 0 2175.500n 0 2175.750n 0 2176.000n 0
+ 2176.250n 0 2176.500n 0 2176.750n 0 2177.000n 0 2177.250n 0 2177.500n 0 2177.750n 0 2178.000n 0 2178.250n 0 2178.500n 0
+ 2178.750n 0 2179.000n 0 2179.250n 0 2179.500n 0 2179.750n 0 2180.000n 0 2180.250n 0 2180.500n 0 2180.750n 0 2181.000n 0
+ 2181.250n 0 2181.500n 0 2181.750n 0 2182.000n 0 2182.250n 0 2182.500n 0 2182.750n 0 2183.000n 0 2183.250n 0 2183.500n 0
+ 2183.750n 0 2184.000n 0 2184.250n 0 2184.500n 0 2184.750n 0 2185.000n 0 2185.250n 0 2185.500n 0 2185.750n 0 2186.000n 0
+ 2186.250n 0 2186.500n 0 2186.750n 0 2187.000n 0 2187.250n 0 2187.500n 0 2187.750n 0 2188.000n 0 2188.250n 0 2188.500n 0
+ 2188.750n 0 2189.000n 0 2189.250n 0 2189.500n 0 2189.750n 0 2190.000n 0 2190.250n 0 2190.500n 0 2190.750n 0 2191.000n 0
+ 2191.250n 0 2191.500n 0 2191.750n 0 2192.000n 0 2192.250n 0 2192.500n 0 2192.750n 0 2193.000n 0 2193.250n 0 2193.500n 0
+ 2193.750n 0 2194.000n 0 2194.250n 0 2194.500n 0 2194.750n 0 2195.000n 0 2195.250n 0 2195.500n 0 2195.750n 0 2196.000n 0
+ 2196.250n 0 2196.500n 0 2196.750n 0 2197.000n 0 2197.250n 0 2197.500n 0 2197.750n 0 2198.000n 0 2198.250n 0 2198.500n 0
+ 2198.750n 0 2199.000n 0 2199.250n 0 2199.500n 0 2199.750n 0 2200.000n 0 2200.250n 0 2200.500n 0 2200.750n 0 2201.000n 0
+ 2201.250n 0 2201.500n 0 2201.750n 0 2202.000n 0 2202.250n 0 2202.500n 0 2202.750n 0 2203.000n 0 2203.250n 0 2203.500n 0
+ 2203.750n 0 2204.000n 0 2204.250n 0 2204.500n 0 2204.750n 0 2205.000n 0 2205.250n 0 2205.500n 0 2205.750n 0 2206.000n 0
+ 2206.250n 0 2206.500n 0 2206.750n 0 2207.000n 0 2207.250n 0 2207.500n 0 2207.750n 0 2208.000n 0 2208.250n 0 2208.500n 0
+ 2208.750n 0 2209.000n 0 2209.250n 0 2209.500n 0 2209.750n 0 2210.000n 0 2210.250n 0 2210.500n 0 2210.750n 0 2211.000n 0
+ 2211.250n 0 2211.500n 0 2211.750n 0 2212.000n 0 2212.250n 0 2212.500n 0 2212.750n 0 2213.000n 0 2213.250n 0 2213.500n 0
+ 2213.750n 0 2214.000n 0 2214.250n 0 2214.500n 0 2214.750n 0 2215.000n 0 2215.250n 0 2215.500n 0 2215.750n 0 2216.000n 0
+ 2216.250n 0 2216.500n 0 2216.750n 0 2217.000n 0 2217.250n 0 2217.500n 0 2217.750n 0 2218.000n 0 2218.250n 0 2218.500n 0
+ 2218.750n 0 2219.000n 0 2219.250n 0 2219.500n 0 2219.750n 0 2220.000n 0 2220.250n 0 2220.500n 0 2220.750n 0 2221.000n 0
+ 2221.250n 0 2221.500n 0 2221.750n 0 2222.000n 0 2222.250n 0 2222.500n 0 2222.750n 0 2223.000n 0 2223.250n 0 2223.500n 0
+ 2223.750n 0 2224.000n 0 2224.250n 0 2224.500n 0 2224.750n 0 2225.000n 0 2225.250n 0 2225.500n 0 2225.750n 0 2226.000n 0
+ 2226.250n 0 2226.500n 0 2226.750n 0 2227.000n 0 2227.250n 0 2227.500n 0 2227.750n 0 2228.000n 0 2228.250n 0 2228.500n 0
+ 2228.750n 0 2229.000n 0 2229.250n 0 2229.500n 0 2229.750n 0 2230.000n 0 2230.250n 0 2230.500n 0 2230.750n 0 2231.000n 0
+ 2231.250n 0 2231.500n 0 2231.750n 0 2232.000n 0 2232.250n 0 2232.500n 0 2232.750n 0 2233.000n 0 2233.250n 0 2233.500n 0
+ 2233.750n 0 2234.000n 0 2234.250n 0 2234.500n 0 2234.750n 0 2235.000n 0 2235.250n 0 2235.500n 0 2235.750n 0 2236.000n 0
+ 2236.250n 0 2236.500n 0 2236.750n 0 2237.000n 0 2237.250n 0 2237.500n 0 2237.750n 0 2238.000n 0 2238.250n 0 2238.500n 0
+ 2238.750n 0 2239.000n 0 2239.250n 0 2239.500n 0 2239.750n 0 2240.000n 0 2240.250n 0 2240.500n 0 2240.750n 0 2241.000n 0
+ 2241.250n 0 2241.500n 0 2241.750n 0 2242.000n 0 2242.250n 0 2242.500n 0 2242.750n 0 2243.000n 0 2243.250n 0 2243.500n 0
+ 2243.750n 0 2244.000n 0 2244.250n 0 2244.500n 0 2244.750n 0 2245.000n 0 2245.250n 0 2245.500n 0 2245.750n 0 2246.000n 0
+ 2246.250n 0 2246.500n 0 2246.750n 0 2247.000n 0 2247.250n 0 2247.500n 0 2247.750n 0 2248.000n 0 2248.250n 0 2248.500n 0
+ 2248.750n 0 2249.000n 0 2249.250n 0 2249.500n 0 2249.750n 0 2250.000n 0 2250.250n 0 2250.500n 0 2250.750n 0 2251.000n 0
+ 2251.250n 0 2251.500n 0 2251.750n 0 2252.000n 0 2252.250n 0 2252.500n 0 2252.750n 0 2253.000n 0 2253.250n 0 2253.500n 0
+ 2253.750n 0 2254.000n 0 2254.250n 0 2254.500n 0 2254.750n 0 2255.000n 0 2255.250n 0 2255.500n 0 2255.750n 0 2256.000n 0
+ 2256.250n 0 2256.500n 0 2256.750n 0 2257.000n 0 2257.250n 0 2257.500n 0 2257.750n 0 2258.000n 0 2258.250n 0 2258.500n 0
+ 2258.750n 0 2259.000n 0 2259.250n 0 2259.500n 0 2259.750n 0 2260.000n 0 2260.250n 0 2260.500n 0 2260.750n 0 2261.000n 0
+ 2261.250n 0 2261.500n 0 2261.750n 0 2262.000n 0 2262.250n 0 2262.500n 0 2262.750n 0 2263.000n 0 2263.250n 0 2263.500n 0
+ 2263.750n 0 2264.000n 0 2264.250n 0 2264.500n 0 2264.750n 0 2265.000n 0 2265.250n 0 2265.500n 0 2265.750n 0 2266.000n 0
+ 2266.250n 0 2266.500n 0 2266.750n 0 2267.000n 0 2267.250n 0 2267.500n 0 2267.750n 0 2268.000n 0 2268.250n 0 2268.500n 0
+ 2268.750n 0 2269.000n 0 2269.250n 0 2269.500n 0 2269.750n 0 2270.000n 0 2270.250n 0 2270.500n 0 2270.750n 0 2271.000n 0
+ 2271.250n 0 2271.500n 0 2271.750n 0 2272.000n 0 2272.250n 0 2272.500n 0 2272.750n 0 2273.000n 0 2273.250n 0 2273.500n 0
+ 2273.750n 0 2274.000n 0 2274.250n 0 2274.500n 0 2274.750n 0 2275.000n 0 2275.250n 0 2275.500n 0 2275.750n 0 2276.000n 0
+ 2276.250n 0 2276.500n 0 2276.750n 0 2277.000n 0 2277.250n 0 2277.500n 0 2277.750n 0 2278.000n 0 2278.250n 0 2278.500n 0
+ 2278.750n 0 2279.000n 0 2279.250n 0 2279.500n 0 2279.750n 0 2280.000n 0 2280.250n 0 2280.500n 0 2280.750n 0 2281.000n 0
+ 2281.250n 0 2281.500n 0 2281.750n 0 2282.000n 0 2282.250n 0 2282.500n 0 2282.750n 0 2283.000n 0 2283.250n 0 2283.500n 0
+ 2283.750n 0 2284.000n 0 2284.250n 0 2284.500n 0 2284.750n 0 2285.000n 0 2285.250n 0 2285.500n 0 2285.750n 0 2286.000n 0
+ 2286.250n 0 2286.500n 0 2286.750n 0 2287.000n 0 2287.250n 0 2287.500n 0 2287.750n 0 2288.000n 0 2288.250n 0 2288.500n 0
+ 2288.750n 0 2289.000n 0 2289.250n 0 2289.500n 0 2289.750n 0 2290.000n 0 2290.250n 0 2290.500n 0 2290.750n 0 2291.000n 0
+ 2291.250n 0 2291.500n 0 2291.750n 0 2292.000n 0 2292.250n 0 2292.500n 0 2292.750n 0 2293.000n 0 2293.250n 0 2293.500n 0
+ 2293.750n 0 2294.000n 0 2294.250n 0 2294.500n 0 2294.750n 0 2295.000n 0 2295.250n 0 2295.500n 0 2295.750n 0 2296.000n 0
+ 2296.250n 0 2296.500n 0 2296.750n 0 2297.000n 0 2297.250n 0 2297.500n 0 2297.750n 0 2298.000n 0 2298.250n 0 2298.500n 0
+ 2298.750n 0 2299.000n 0 2299.250n 0 2299.500n 0 2299.750n 0 2300.000n 0 2300.250n 0 2300.500n 0 2300.750n 0 2301.000n 0
+ 2301.250n 0 2301.500n 0 2301.750n 0 2302.000n 0 2302.250n 0 2302.500n 0 2302.750n 0 2303.000n 0 2303.250n 0 2303.500n 0
+ 2303.750n 0 2304.000n 0 2304.250n 0 2304.500n 0 2304.750n 0 2305.000n 0 2305.250n 0 2305.500n 0 2305.750n 0 2306.000n 0
+ 2306.250n 0 2306.500n 0 2306.750n 0 2307.000n 0 2307.250n 0 2307.500n 0 2307.750n 0 2308.000n 0 2308.250n 0 2308.500n 0
+ 2308.750n 0 2309.000n 0 2309.250n 0 2309.500n 0 2309.750n 0 2310.000n 0 2310.250n 0 2310.500n 0 2310.750n 0 2311.000n 0
+ 2311.250n 0 2311.500n 0 2311.750n 0 2312.000n 0 2312.250n 0 2312.500n 0 2312.750n 0 2313.000n 0 2313.250n 0 2313.500n 0
+ 2313.750n 0 2314.000n 0 2314.250n 0 2314.500n 0 2314.750n 0 2315.000n 0 2315.250n 0 2315.500n 0 2315.750n 0 2316.000n 0
+ 2316.250n 0 2316.500n 0 2316.750n 0 2317.000n 0 2317.250n 0 2317.500n 0 2317.750n 0 2318.000n 0 2318.250n 0 2318.500n 0
+ 2318.750n 0 2319.000n 0 2319.250n 0 2319.500n 0 2319.750n 0 2320.000n 0 2320.250n 0 2320.500n 0 2320.750n 0 2321.000n 0
+ 2321.250n 0 2321.500n 0 2321.750n 0 2322.000n 0 2322.250n 0 2322.500n 0 2322.750n 0 2323.000n 0 2323.250n 0 2323.500n 0
+ 2323.750n 0 2324.000n 0 2324.250n 0 2324.500n 0 2324.750n 0 2325.000n 0 2325.250n 0 2325.500n 0 2325.750n 0 2326.000n 0
+ 2326.250n 0 2326.500n 0 2326.750n 0 2327.000n 0 2327.250n 0 2327.500n 0 2327.750n 0 2328.000n 0 2328.250n 0 2328.500n 0
+ 2328.750n 0 2329.000n 0 2329.250n 0 2329.500n 0 2329.750n 0 2330.000n 0 2330.250n 0 2330.500n 0 2330.750n 0 2331.000n 0
+ 2331.250n 0 2331.500n 0 2331.750n 0 2332.000n 0 2332.250n 0 2332.500n 0 2332.750n 0 2333.000n 0 2333.250n 0 2333.500n 0
+ 2333.750n 0 2334.000n 0 2334.250n 0 2334.500n 0 2334.750n 0 2335.000n 0 2335.250n 0 2335.500n 0 2335.750n 0 2336.000n 0
+ 2336.250n 0 2336.500n 0 2336.750n 0 2337.000n 0 2337.250n 0 2337.500n 0 2337.750n 0 2338.000n 0 2338.250n 0 2338.500n 0
+ 2338.750n 0 2339.000n 0 2339.250n 0 2339.500n 0 2339.750n 0 2340.000n 0 2340.250n 0 2340.500n 0 2340.750n 0 2341.000n 0
+ 2341.250n 0 2341.500n 0 2341.750n 0 2342.000n 0 2342.250n 0 2342.500n 0 2342.750n 0 2343.000n 0 2343.250n 0 2343.500n 0
+ 2343.750n 0 2344.000n 0 2344.250n 0 2344.500n 0 2344.750n 0 2345.000n 0 2345.250n 0 2345.500n 0 2345.750n 0 2346.000n 0
+ 2346.250n 0 2346.500n 0 2346.750n 0 2347.000n 0 2347.250n 0 2347.500n 0 2347.750n 0 2348.000n 0 2348.250n 0 2348.500n 0
+ 2348.750n 0 2349.000n 0 2349.250n 0 2349.500n 0 2349.750n 0 2350.000n 0 2350.250n 0 2350.500n 0 2350.750n 0 2351.000n 0
+ 2351.250n 0 2351.500n 0 2351.750n 0 2352.000n 0 2352.250n 0 2352.500n 0 2352.750n 0 2353.000n 0 2353.250n 0 2353.500n 0
+ 2353.750n 0 2354.000n 0 2354.250n 0 2354.500n 0 2354.750n 0 2355.000n 0 2355.250n 0 2355.500n 0 2355.750n 0 2356.000n 0
+ 2356.250n 0 2356.500n 0 2356.750n 0 2357.000n 0 2357.250n 0 2357.500n 0 2357.750n 0 2358.000n 0 2358.250n 0 2358.500n 0
+ 2358.750n 0 2359.000n 0 2359.250n 0 2359.500n 0 2359.750n 0 2360.000n 0 2360.250n 0 2360.500n 0 2360.750n 0 2361.000n 0
+ 2361.250n 0 2361.500n 0 2361.750n 0 2362.000n 0 2362.250n 0 2362.500n 0 2362.750n 0 2363.000n 0 2363.250n 0 2363.500n 0
+ 2363.750n 0 2364.000n 0 2364.250n 0 2364.500n 0 2364.750n 0 2365.000n 0 2365.250n 0 2365.500n 0 2365.750n 0 2366.000n 0
+ 2366.250n 0 2366.500n 0 2366.750n 0 2367.000n 0 2367.250n 0 2367.500n 0 2367.750n 0 2368.000n 0 2368.250n 0 2368.500n 0
+ 2368.750n 0 2369.000n 0 2369.250n 0 2369.500n 0 2369.750n 0 2370.000n 0 2370.250n 0 2370.500n 0 2370.750n 0 2371.000n 0
+ 2371.250n 0 2371.500n 0 2371.750n 0 2372.000n 0 2372.250n 0 2372.500n 0 2372.750n 0 2373.000n 0 2373.250n 0 2373.500n 0
+ 2373.750n 0 2374.000n 0 2374.250n 0 2374.500n 0 2374.750n 0 2375.000n 0 2375.250n 0 2375.500n 0 2375.750n 0 2376.000n 0
+ 2376.250n 0 2376.500n 0 2376.750n 0 2377.000n 0 2377.250n 0 2377.500n 0 2377.750n 0 2378.000n 0 2378.250n 0 2378.500n 0
+ 2378.750n 0 2379.000n 0 2379.250n 0 2379.500n 0 2379.750n 0 2380.000n 0 2380.250n 0 2380.500n 0 2380.750n 0 2381.000n 0
+ 2381.250n 0 2381.500n 0 2381.750n 0 2382.000n 0 2382.250n 0 2382.500n 0 2382.750n 0 2383.000n 0 2383.250n 0 2383.500n 0
+ 2383.750n 0 2384.000n 0 2384.250n 0 2384.500n 0 2384.750n 0 2385.000n 0 2385.250n 0 2385.500n 0 2385.750n 0 2386.000n 0
+ 2386.250n 0 2386.500n 0 2386.750n 0 2387.000n 0 2387.250n 0 2387.500n 0 2387.750n 0 2388.000n 0 2388.250n 0 2388.500n 0
+ 2388.750n 0 2389.000n 0 2389.250n 0 2389.500n 0 2389.750n 0 2390.000n 0 2390.250n 0 2390.500n 0 2390.750n 0 2391.000n 0
+ 2391.250n 0 2391.500n 0 2391.750n 0 2392.000n 0 2392.250n 0 2392.500n 0 2392.750n 0 2393.000n 0 2393.250n 0 2393.500n 0
+ 2393.750n 0 2394.000n 0 2394.250n 0 2394.500n 0 2394.750n 0 2395.000n 0 2395.250n 0 2395.500n 0 2395.750n 0 2396.000n 0
+ 2396.250n 0 2396.500n 0 2396.750n 0 2397.000n 0 2397.250n 0 2397.500n 0 2397.750n 0 2398.000n 0 2398.250n 0 2398.500n 0
+ 2398.750n 0 2399.000n 0 2399.250n 0 2399.500n 0 2399.750n 0 2400.000n 0 2400.250n 0 2400.500n 0 2400.750n 0 2401.000n 0
+ 2401.250n 0 2401.500n 0 2401.750n 0 2402.000n 0 2402.250n 0 2402.500n 0 2402.750n 0 2403.000n 0 2403.250n 0 2403.500n 0
+ 2403.750n 0 2404.000n 0 2404.250n 0 2404.500n 0 2404.750n 0 2405.000n 0 2405.250n 0 2405.500n 0 2405.750n 0 2406.000n 0
+ 2406.250n 0 2406.500n 0 2406.750n 0 2407.000n 0 2407.250n 0 2407.500n 0 2407.750n 0 2408.000n 0 2408.250n 0 2408.500n 0
+ 2408.750n 0 2409.000n 0 2409.250n 0 2409.500n 0 2409.750n 0 2410.000n 0 2410.250n 0 2410.500n 0 2410.750n 0 2411.000n 0
+ 2411.250n 0 2411.500n 0 2411.750n 0 2412.000n 0 2412.250n 0 2412.500n 0 2412.750n 0 2413.000n 0 2413.250n 0 2413.500n 0
+ 2413.750n 0 2414.000n 0 2414.250n 0 2414.500n 0 2414.750n 0 2415.000n 0 2415.250n 0 2415.500n 0 2415.750n 0 2416.000n 0
+ 2416.250n 0 2416.500n 0 2416.750n 0 2417.000n 0 2417.250n 0 2417.500n 0 2417.750n 0 2418.000n 0 2418.250n 0 2418.500n 0
+ 2418.750n 0 2419.000n 0 2419.250n 0 2419.500n 0 2419.750n 0 2420.000n 0 2420.250n 0 2420.500n 0 2420.750n 0 2421.000n 0
+ 2421.250n 0 2421.500n 0 2421.750n 0 2422.000n 0 2422.250n 0 2422.500n 0 2422.750n 0 2423.000n 0 2423.250n 0 2423.500n 0
+ 2423.750n 0 2424.000n 0 2424.250n 0 2424.500n 0 2424.750n 0 2425.000n 0 2425.250n 0 2425.500n 0 2425.750n 0 2426.000n 0
+ 2426.250n 0 2426.500n 0 2426.750n 0 2427.000n 0 2427.250n 0 2427.500n 0 2427.750n 0 2428.000n 0 2428.250n 0 2428.500n 0
+ 2428.750n 0 2429.000n 0 2429.250n 0 2429.500n 0 2429.750n 0 2430.000n 0 2430.250n 0 2430.500n 0 2430.750n 0 2431.000n 0
+ 2431.250n 0 2431.500n 0 2431.750n 0 2432.000n 0 2432.250n 0 2432.500n 0 2432.750n 0 2433.000n 0 2433.250n 0 2433.500n 0
+ 2433.750n 0 2434.000n 0 2434.250n 0 2434.500n 0 2434.750n 0 2435.000n 0 2435.250n 0 2435.500n 0 2435.750n 0 2436.000n 0
+ 2436.250n 0 2436.500n 0 2436.750n 0 2437.000n 0 2437.250n 0 2437.500n 0 2437.750n 0 2438.000n 0 2438.250n 0 2438.500n 0
+ 2438.750n 0 2439.000n 0 2439.250n 0 2439.500n 0 2439.750n 0 2440.000n 0 2440.250n 0 2440.500n 0 2440.750n 0 2441.000n 0
+ 2441.250n 0 2441.500n 0 2441.750n 0 2442.000n 0 2442.250n 0 2442.500n 0 2442.750n 0 2443.000n 0 2443.250n 0 2443.500n 0
+ 2443.750n 0 2444.000n 0 2444.250n 0 2444.500n 0 2444.750n 0 2445.000n 0 2445.250n 0 2445.500n 0 2445.750n 0 2446.000n 0
+ 2446.250n 0 2446.500n 0 2446.750n 0 2447.000n 0 2447.250n 0 2447.500n 0 2447.750n 0 2448.000n 0 2448.250n 0 2448.500n 0
+ 2448.750n 0 2449.000n 0 2449.250n 0 2449.500n 0 2449.750n 0 2450.000n 0 2450.250n 0 2450.500n 0 2450.750n 0 2451.000n 0
+ 2451.250n 0 2451.500n 0 2451.750n 0 2452.000n 0 2452.250n 0 2452.500n 0 2452.750n 0 2453.000n 0 2453.250n 0 2453.500n 0
+ 2453.750n 0 2454.000n 0 2454.250n 0 2454.500n 0 2454.750n 0 2455.000n 0 2455.250n 0 2455.500n 0 2455.750n 0 2456.000n 0
+ 2456.250n 0 2456.500n 0 2456.750n 0 2457.000n 0 2457.250n 0 2457.500n 0 2457.750n 0 2458.000n 0 2458.250n 0 2458.500n 0
+ 2458.750n 0 2459.000n 0 2459.250n 0 2459.500n 0 2459.750n 0 2460.000n 0 2460.250n 0 2460.500n 0 2460.750n 0 2461.000n 0
+ 2461.250n 0 2461.500n 0 2461.750n 0 2462.000n 0 2462.250n 0 2462.500n 0 2462.750n 0 2463.000n 0 2463.250n 0 2463.500n 0
+ 2463.750n 0 2464.000n 0 2464.250n 0 2464.500n 0 2464.750n 0 2465.000n 0 2465.250n 0 2465.500n 0 2465.750n 0 2466.000n 0
+ 2466.250n 0 2466.500n 0 2466.750n 0 2467.000n 0 2467.250n 0 2467.500n 0 2467.750n 0 2468.000n 0 2468.250n 0 2468.500n 0
+ 2468.750n 0 2469.000n 0 2469.250n 0 2469.500n 0 2469.750n 0 2470.000n 0 2470.250n 0 2470.500n 0 2470.750n 0 2471.000n 0
+ 2471.250n 0 2471.500n 0 2471.750n 0 2472.000n 0 2472.250n 0 2472.500n 0 2472.750n 0 2473.000n 0 2473.250n 0 2473.500n 0
+ 2473.750n 0 2474.000n 0 2474.250n 0 2474.500n 0 2474.750n 0 2475.000n 0 2475.250n 0 2475.500n 0 2475.750n 0 2476.000n 0
+ 2476.250n 0 2476.500n 0 2476.750n 0 2477.000n 0 2477.250n 0 2477.500n 0 2477.750n 0 2478.000n 0 2478.250n 0 2478.500n 0
+ 2478.750n 0 2479.000n 0 2479.250n 0 2479.500n 0 2479.750n 0 2480.000n 0 2480.250n 0 2480.500n 0 2480.750n 0 2481.000n 0
+ 2481.250n 0 2481.500n 0 2481.750n 0 2482.000n 0 2482.250n 0 2482.500n 0 2482.750n 0 2483.000n 0 2483.250n 0 2483.500n 0
+ 2483.750n 0 2484.000n 0 2484.250n 0 2484.500n 0 2484.750n 0 2485.000n 0 2485.250n 0 2485.500n 0 2485.750n 0 2486.000n 0
+ 2486.250n 0 2486.500n 0 2486.750n 0 2487.000n 0 2487.250n 0 2487.500n 0 2487.750n 0 2488.000n 0 2488.250n 0 2488.500n 0
+ 2488.750n 0 2489.000n 0 2489.250n 0 2489.500n 0 2489.750n 0 2490.000n 0 2490.250n 0 2490.500n 0 2490.750n 0 2491.000n 0
+ 2491.250n 0 2491.500n 0 2491.750n 0 2492.000n 0 2492.250n 0 2492.500n 0 2492.750n 0 2493.000n 0 2493.250n 0 2493.500n 0
+ 2493.750n 0 2494.000n 0 2494.250n 0 2494.500n 0 2494.750n 0 2495.000n 0 2495.250n 0 2495.500n 0 2495.750n 0 2496.000n 0
+ 2496.250n 0 2496.500n 0 2496.750n 0 2497.000n 0 2497.250n 0 2497.500n 0 2497.750n 0 2498.000n 0 2498.250n 0 2498.500n 0
+ 2498.750n 0 2499.000n 0 2499.250n 0 2499.500n 0 2499.750n 0 2500.000n 0 2500.250n 0 2500.500n 0 2500.750n 0 2501.000n 0
+ 2501.250n 0 2501.500n 0 2501.750n 0 2502.000n 0 2502.250n 0 2502.500n 0 2502.750n 0 2503.000n 0 2503.250n 0 2503.500n 0
+ 2503.750n 0 2504.000n 0 2504.250n 0 2504.500n 0 2504.750n 0 2505.000n 0 2505.250n 0 2505.500n 0 2505.750n 0 2506.000n 0
+ 2506.250n 0 2506.500n 0 2506.750n 0 2507.000n 0 2507.250n 0 2507.500n 0 2507.750n 0 2508.000n 0 2508.250n 0 2508.500n 0
+ 2508.750n 0 2509.000n 0 2509.250n 0 2509.500n 0 2509.750n 0 2510.000n 0 2510.250n 0 2510.500n 0 2510.750n 0 2511.000n 0
+ 2511.250n 0 2511.500n 0 2511.750n 0 2512.000n 0 2512.250n 0 2512.500n 0 2512.750n 0 2513.000n 0 2513.250n 0 2513.500n 0
+ 2513.750n 0 2514.000n 0 2514.250n 0 2514.500n 0 2514.750n 0 2515.000n 0 2515.250n 0 2515.500n 0 2515.750n 0 2516.000n 0
+ 2516.250n 0 2516.500n 0 2516.750n 0 2517.000n 0 2517.250n 0 2517.500n 0 2517.750n 0 2518.000n 0 2518.250n 0 2518.500n 0
+ 2518.750n 0 2519.000n 0 2519.250n 0 2519.500n 0 2519.750n 0 2520.000n 0 2520.250n 0 2520.500n 0 2520.750n 0 2521.000n 0
+ 2521.250n 0 2521.500n 0 2521.750n 0 2522.000n 0 2522.250n 0 2522.500n 0 2522.750n 0 2523.000n 0 2523.250n 0 2523.500n 0
+ 2523.750n 0 2524.000n 0 2524.250n 0 2524.500n 0 2524.750n 0 2525.000n 0 2525.250n 0 2525.500n 0 2525.750n 0 2526.000n 0
+ 2526.250n 0 2526.500n 0 2526.750n 0 2527.000n 0 2527.250n 0 2527.500n 0 2527.750n 0 2528.000n 0 2528.250n 0 2528.500n 0
+ 2528.750n 0 2529.000n 0 2529.250n 0 2529.500n 0 2529.750n 0 2530.000n 0 2530.250n 0 2530.500n 0 2530.750n 0 2531.000n 0
+ 2531.250n 0 2531.500n 0 2531.750n 0 2532.000n 0 2532.250n 0 2532.500n 0 2532.750n 0 2533.000n 0 2533.250n 0 2533.500n 0
+ 2533.750n 0 2534.000n 0 2534.250n 0 2534.500n 0 2534.750n 0 2535.000n 0 2535.250n 0 2535.500n 0 2535.750n 0 2536.000n 0
+ 2536.250n 0 2536.500n 0 2536.750n 0 2537.000n 0 2537.250n 0 2537.500n 0 2537.750n 0 2538.000n 0 2538.250n 0 2538.500n 0
+ 2538.750n 0 2539.000n 0 2539.250n 0 2539.500n 0 2539.750n 0 2540.000n 0 2540.250n 0 2540.500n 0 2540.750n 0 2541.000n 0
+ 2541.250n 0 2541.500n 0 2541.750n 0 2542.000n 0 2542.250n 0 2542.500n 0 2542.750n 0 2543.000n 0 2543.250n 0 2543.500n 0
+ 2543.750n 0 2544.000n 0 2544.250n 0 2544.500n 0 2544.750n 0 2545.000n 0 2545.250n 0 2545.500n 0 2545.750n 0 2546.000n 0
+ 2546.250n 0 2546.500n 0 2546.750n 0 2547.000n 0 2547.250n 0 2547.500n 0 2547.750n 0 2548.000n 0 2548.250n 0 2548.500n 0
+ 2548.750n 0 2549.000n 0 2549.250n 0 2549.500n 0 2549.750n 0 2550.000n 0 2550.250n 0 2550.500n 0 2550.750n 0 2551.000n 0
+ 2551.250n 0 2551.500n 0 2551.750n 0 2552.000n 0 2552.250n 0 2552.500n 0 2552.750n 0 2553.000n 0 2553.250n 0 2553.500n 0
+ 2553.750n 0 2554.000n 0 2554.250n 0 2554.500n 0 2554.750n 0 2555.000n 0 2555.250n 0 2555.500n 0 2555.750n 0 2556.000n 0
+ 2556.250n 0 2556.500n 0 2556.750n 0 2557.000n 0 2557.250n 0 2557.500n 0 2557.750n 0 2558.000n 0 2558.250n 0 2558.500n 0
+ 2558.750n 0 2559.000n 0 2559.250n 0 2559.500n 0 2559.750n 0 2560.000n 0 2560.250n 0 2560.500n 0 2560.750n 0 2561.000n 0
+ 2561.250n 0 2561.500n 0 2561.750n 0 2562.000n 0 2562.250n 0 2562.500n 0 2562.750n 0 2563.000n 0 2563.250n 0 2563.500n 0
+ 2563.750n 0 2564.000n 0 2564.250n 0 2564.500n 0 2564.750n 0 2565.000n 0 2565.250n 0 2565.500n 0 2565.750n 0 2566.000n 0
+ 2566.250n 0 2566.500n 0 2566.750n 0 2567.000n 0 2567.250n 0 2567.500n 0 2567.750n 0 2568.000n 0 2568.250n 0 2568.500n 0
+ 2568.750n 0 2569.000n 0 2569.250n 0 2569.500n 0 2569.750n 0 2570.000n 0 2570.250n 0 2570.500n 0 2570.750n 0 2571.000n 0
+ 2571.250n 0 2571.500n 0 2571.750n 0 2572.000n 0 2572.250n 0 2572.500n 0 2572.750n 0 2573.000n 0 2573.250n 0 2573.500n 0
+ 2573.750n 0 2574.000n 0 2574.250n 0 2574.500n 0 2574.750n 0 2575.000n 0 2575.250n 0 2575.500n 0 2575.750n 0 2576.000n 0
+ 2576.250n 0 2576.500n 0 2576.750n 0 2577.000n 0 2577.250n 0 2577.500n 0 2577.750n 0 2578.000n 0 2578.250n 0 2578.500n 0
+ 2578.750n 0 2579.000n 0 2579.250n 0 2579.500n 0 2579.750n 0 2580.000n 0 2580.250n 0 2580.500n 0 2580.750n 0 2581.000n 0
+ 2581.250n 0 2581.500n 0 2581.750n 0 2582.000n 0 2582.250n 0 2582.500n 0 2582.750n 0 2583.000n 0 2583.250n 0 2583.500n 0
+ 2583.750n 0 2584.000n 0 2584.250n 0 2584.500n 0 2584.750n 0 2585.000n 0 2585.250n 0 2585.500n 0 2585.750n 0 2586.000n 0
+ 2586.250n 0 2586.500n 0 2586.750n 0 2587.000n 0 2587.250n 0 2587.500n 0 2587.750n 0 2588.000n 0 2588.250n 0 2588.500n 0
+ 2588.750n 0 2589.000n 0 2589.250n 0 2589.500n 0 2589.750n 0 2590.000n 0 2590.250n 0 2590.500n 0 2590.750n 0 2591.000n 0
+ 2591.250n 0 2591.500n 0 2591.750n 0 2592.000n 0 2592.250n 0 2592.500n 0 2592.750n 0 2593.000n 0 2593.250n 0 2593.500n 0
+ 2593.750n 0 2594.000n 0 2594.250n 0 2594.500n 0 2594.750n 0 2595.000n 0 2595.250n 0 2595.500n 0 2595.750n 0 2596.000n 0
+ 2596.250n 0 2596.500n 0 2596.750n 0 2597.000n 0 2597.250n 0 2597.500n 0 2597.750n 0 2598.000n 0 2598.250n 0 2598.500n 0
+ 2598.750n 0 2599.000n 0 2599.250n 0 2599.500n 0 2599.750n 0 2600.000n 0 2600.250n 0 2600.500n 0 2600.750n 0 2601.000n 0
+ 2601.250n 0 2601.500n 0 2601.750n 0 2602.000n 0 2602.250n 0 2602.500n 0 2602.750n 0 2603.000n 0 2603.250n 0 2603.500n 0
+ 2603.750n 0 2604.000n 0 2604.250n 0 2604.500n 0 2604.750n 0 2605.000n 0 2605.250n 0 2605.500n 0 2605.750n 0 2606.000n 0
+ 2606.250n 0 2606.500n 0 2606.750n 0 2607.000n 0 2607.250n 0 2607.500n 0 2607.750n 0 2608.000n 0 2608.250n 0 2608.500n 0
+ 2608.750n 0 2609.000n 0 2609.250n 0 2609.500n 0 2609.750n 0 2610.000n 0 2610.250n 0 2610.500n 0 2610.750n 0 2611.000n 0
+ 2611.250n 0 2611.500n 0 2611.750n 0 2612.000n 0 2612.250n 0 2612.500n 0 2612.750n 0 2613.000n 0 2613.250n 0 2613.500n 0
+ 2613.750n 0 2614.000n 0 2614.250n 0 2614.500n 0 2614.750n 0 2615.000n 0 2615.250n 0 2615.500n 0 2615.750n 0 2616.000n 0
+ 2616.250n 0 2616.500n 0 2616.750n 0 2617.000n 0 2617.250n 0 2617.500n 0 2617.750n 0 2618.000n 0 2618.250n 0 2618.500n 0
+ 2618.750n 0 2619.000n 0 2619.250n 0 2619.500n 0 2619.750n 0 2620.000n 0)
RGUARD guard 0 1k
VTEST TEST 0 0
.ic v(xdut.xcore.xr0b0.q)=0 v(xdut.xcore.xr0b0.qb)=1.0 v(xdut.xcore.xr0b1.q)=1.0 v(xdut.xcore.xr0b1.qb)=0 v(xdut.xcore.xr0b2.q)=1.0 v(xdut.xcore.xr0b2.qb)=0 v(xdut.xcore.xr0b3.q)=1.0 v(xdut.xcore.xr0b3.qb)=0
.ic v(xdut.xcore.xr0b4.q)=0 v(xdut.xcore.xr0b4.qb)=1.0 v(xdut.xcore.xr0b5.q)=0 v(xdut.xcore.xr0b5.qb)=1.0 v(xdut.xcore.xr0b6.q)=1.0 v(xdut.xcore.xr0b6.qb)=0 v(xdut.xcore.xr0b7.q)=1.0 v(xdut.xcore.xr0b7.qb)=0
.ic v(xdut.xcore.xr0b8.q)=0 v(xdut.xcore.xr0b8.qb)=1.0 v(xdut.xcore.xr0b9.q)=0 v(xdut.xcore.xr0b9.qb)=1.0 v(xdut.xcore.xr0b10.q)=1.0 v(xdut.xcore.xr0b10.qb)=0 v(xdut.xcore.xr0b11.q)=0 v(xdut.xcore.xr0b11.qb)=1.0
.ic v(xdut.xcore.xr0p0.q)=0 v(xdut.xcore.xr0p0.qb)=1.0 v(xdut.xcore.xr0p1.q)=1.0 v(xdut.xcore.xr0p1.qb)=0 v(xdut.xcore.xr0p2.q)=1.0 v(xdut.xcore.xr0p2.qb)=0 v(xdut.xcore.xr0p3.q)=0 v(xdut.xcore.xr0p3.qb)=1.0
.ic v(xdut.xcore.xr1b0.q)=1.0 v(xdut.xcore.xr1b0.qb)=0 v(xdut.xcore.xr1b1.q)=1.0 v(xdut.xcore.xr1b1.qb)=0 v(xdut.xcore.xr1b2.q)=1.0 v(xdut.xcore.xr1b2.qb)=0 v(xdut.xcore.xr1b3.q)=1.0 v(xdut.xcore.xr1b3.qb)=0
.ic v(xdut.xcore.xr1b4.q)=1.0 v(xdut.xcore.xr1b4.qb)=0 v(xdut.xcore.xr1b5.q)=0 v(xdut.xcore.xr1b5.qb)=1.0 v(xdut.xcore.xr1b6.q)=0 v(xdut.xcore.xr1b6.qb)=1.0 v(xdut.xcore.xr1b7.q)=1.0 v(xdut.xcore.xr1b7.qb)=0
.ic v(xdut.xcore.xr1b8.q)=1.0 v(xdut.xcore.xr1b8.qb)=0 v(xdut.xcore.xr1b9.q)=1.0 v(xdut.xcore.xr1b9.qb)=0 v(xdut.xcore.xr1b10.q)=0 v(xdut.xcore.xr1b10.qb)=1.0 v(xdut.xcore.xr1b11.q)=0 v(xdut.xcore.xr1b11.qb)=1.0
.ic v(xdut.xcore.xr1p0.q)=0 v(xdut.xcore.xr1p0.qb)=1.0 v(xdut.xcore.xr1p1.q)=0 v(xdut.xcore.xr1p1.qb)=1.0 v(xdut.xcore.xr1p2.q)=0 v(xdut.xcore.xr1p2.qb)=1.0 v(xdut.xcore.xr1p3.q)=1.0 v(xdut.xcore.xr1p3.qb)=0
.ic v(xdut.xcore.xr2b0.q)=1.0 v(xdut.xcore.xr2b0.qb)=0 v(xdut.xcore.xr2b1.q)=1.0 v(xdut.xcore.xr2b1.qb)=0 v(xdut.xcore.xr2b2.q)=0 v(xdut.xcore.xr2b2.qb)=1.0 v(xdut.xcore.xr2b3.q)=0 v(xdut.xcore.xr2b3.qb)=1.0
.ic v(xdut.xcore.xr2b4.q)=1.0 v(xdut.xcore.xr2b4.qb)=0 v(xdut.xcore.xr2b5.q)=0 v(xdut.xcore.xr2b5.qb)=1.0 v(xdut.xcore.xr2b6.q)=0 v(xdut.xcore.xr2b6.qb)=1.0 v(xdut.xcore.xr2b7.q)=1.0 v(xdut.xcore.xr2b7.qb)=0
.ic v(xdut.xcore.xr2b8.q)=1.0 v(xdut.xcore.xr2b8.qb)=0 v(xdut.xcore.xr2b9.q)=1.0 v(xdut.xcore.xr2b9.qb)=0 v(xdut.xcore.xr2b10.q)=1.0 v(xdut.xcore.xr2b10.qb)=0 v(xdut.xcore.xr2b11.q)=0 v(xdut.xcore.xr2b11.qb)=1.0
.ic v(xdut.xcore.xr2p0.q)=1.0 v(xdut.xcore.xr2p0.qb)=0 v(xdut.xcore.xr2p1.q)=1.0 v(xdut.xcore.xr2p1.qb)=0 v(xdut.xcore.xr2p2.q)=1.0 v(xdut.xcore.xr2p2.qb)=0 v(xdut.xcore.xr2p3.q)=0 v(xdut.xcore.xr2p3.qb)=1.0
.ic v(xdut.xcore.xr3b0.q)=0 v(xdut.xcore.xr3b0.qb)=1.0 v(xdut.xcore.xr3b1.q)=0 v(xdut.xcore.xr3b1.qb)=1.0 v(xdut.xcore.xr3b2.q)=1.0 v(xdut.xcore.xr3b2.qb)=0 v(xdut.xcore.xr3b3.q)=0 v(xdut.xcore.xr3b3.qb)=1.0
.ic v(xdut.xcore.xr3b4.q)=1.0 v(xdut.xcore.xr3b4.qb)=0 v(xdut.xcore.xr3b5.q)=1.0 v(xdut.xcore.xr3b5.qb)=0 v(xdut.xcore.xr3b6.q)=0 v(xdut.xcore.xr3b6.qb)=1.0 v(xdut.xcore.xr3b7.q)=0 v(xdut.xcore.xr3b7.qb)=1.0
.ic v(xdut.xcore.xr3b8.q)=0 v(xdut.xcore.xr3b8.qb)=1.0 v(xdut.xcore.xr3b9.q)=1.0 v(xdut.xcore.xr3b9.qb)=0 v(xdut.xcore.xr3b10.q)=1.0 v(xdut.xcore.xr3b10.qb)=0 v(xdut.xcore.xr3b11.q)=0 v(xdut.xcore.xr3b11.qb)=1.0
.ic v(xdut.xcore.xr3p0.q)=1.0 v(xdut.xcore.xr3p0.qb)=0 v(xdut.xcore.xr3p1.q)=0 v(xdut.xcore.xr3p1.qb)=1.0 v(xdut.xcore.xr3p2.q)=1.0 v(xdut.xcore.xr3p2.qb)=0 v(xdut.xcore.xr3p3.q)=0 v(xdut.xcore.xr3p3.qb)=1.0
.ic v(xdut.xcore.xr4b0.q)=0 v(xdut.xcore.xr4b0.qb)=1.0 v(xdut.xcore.xr4b1.q)=0 v(xdut.xcore.xr4b1.qb)=1.0 v(xdut.xcore.xr4b2.q)=1.0 v(xdut.xcore.xr4b2.qb)=0 v(xdut.xcore.xr4b3.q)=0 v(xdut.xcore.xr4b3.qb)=1.0
.ic v(xdut.xcore.xr4b4.q)=1.0 v(xdut.xcore.xr4b4.qb)=0 v(xdut.xcore.xr4b5.q)=0 v(xdut.xcore.xr4b5.qb)=1.0 v(xdut.xcore.xr4b6.q)=1.0 v(xdut.xcore.xr4b6.qb)=0 v(xdut.xcore.xr4b7.q)=1.0 v(xdut.xcore.xr4b7.qb)=0
.ic v(xdut.xcore.xr4b8.q)=0 v(xdut.xcore.xr4b8.qb)=1.0 v(xdut.xcore.xr4b9.q)=1.0 v(xdut.xcore.xr4b9.qb)=0 v(xdut.xcore.xr4b10.q)=1.0 v(xdut.xcore.xr4b10.qb)=0 v(xdut.xcore.xr4b11.q)=0 v(xdut.xcore.xr4b11.qb)=1.0
.ic v(xdut.xcore.xr4p0.q)=0 v(xdut.xcore.xr4p0.qb)=1.0 v(xdut.xcore.xr4p1.q)=1.0 v(xdut.xcore.xr4p1.qb)=0 v(xdut.xcore.xr4p2.q)=1.0 v(xdut.xcore.xr4p2.qb)=0 v(xdut.xcore.xr4p3.q)=0 v(xdut.xcore.xr4p3.qb)=1.0
.ic v(xdut.xcore.xr5b0.q)=0 v(xdut.xcore.xr5b0.qb)=1.0 v(xdut.xcore.xr5b1.q)=1.0 v(xdut.xcore.xr5b1.qb)=0 v(xdut.xcore.xr5b2.q)=0 v(xdut.xcore.xr5b2.qb)=1.0 v(xdut.xcore.xr5b3.q)=1.0 v(xdut.xcore.xr5b3.qb)=0
.ic v(xdut.xcore.xr5b4.q)=0 v(xdut.xcore.xr5b4.qb)=1.0 v(xdut.xcore.xr5b5.q)=1.0 v(xdut.xcore.xr5b5.qb)=0 v(xdut.xcore.xr5b6.q)=0 v(xdut.xcore.xr5b6.qb)=1.0 v(xdut.xcore.xr5b7.q)=0 v(xdut.xcore.xr5b7.qb)=1.0
.ic v(xdut.xcore.xr5b8.q)=1.0 v(xdut.xcore.xr5b8.qb)=0 v(xdut.xcore.xr5b9.q)=1.0 v(xdut.xcore.xr5b9.qb)=0 v(xdut.xcore.xr5b10.q)=0 v(xdut.xcore.xr5b10.qb)=1.0 v(xdut.xcore.xr5b11.q)=1.0 v(xdut.xcore.xr5b11.qb)=0
.ic v(xdut.xcore.xr5p0.q)=0 v(xdut.xcore.xr5p0.qb)=1.0 v(xdut.xcore.xr5p1.q)=1.0 v(xdut.xcore.xr5p1.qb)=0 v(xdut.xcore.xr5p2.q)=1.0 v(xdut.xcore.xr5p2.qb)=0 v(xdut.xcore.xr5p3.q)=0 v(xdut.xcore.xr5p3.qb)=1.0
.ic v(xdut.xcore.xr6b0.q)=1.0 v(xdut.xcore.xr6b0.qb)=0 v(xdut.xcore.xr6b1.q)=1.0 v(xdut.xcore.xr6b1.qb)=0 v(xdut.xcore.xr6b2.q)=1.0 v(xdut.xcore.xr6b2.qb)=0 v(xdut.xcore.xr6b3.q)=0 v(xdut.xcore.xr6b3.qb)=1.0
.ic v(xdut.xcore.xr6b4.q)=1.0 v(xdut.xcore.xr6b4.qb)=0 v(xdut.xcore.xr6b5.q)=1.0 v(xdut.xcore.xr6b5.qb)=0 v(xdut.xcore.xr6b6.q)=1.0 v(xdut.xcore.xr6b6.qb)=0 v(xdut.xcore.xr6b7.q)=0 v(xdut.xcore.xr6b7.qb)=1.0
.ic v(xdut.xcore.xr6b8.q)=0 v(xdut.xcore.xr6b8.qb)=1.0 v(xdut.xcore.xr6b9.q)=1.0 v(xdut.xcore.xr6b9.qb)=0 v(xdut.xcore.xr6b10.q)=0 v(xdut.xcore.xr6b10.qb)=1.0 v(xdut.xcore.xr6b11.q)=0 v(xdut.xcore.xr6b11.qb)=1.0
.ic v(xdut.xcore.xr6p0.q)=1.0 v(xdut.xcore.xr6p0.qb)=0 v(xdut.xcore.xr6p1.q)=1.0 v(xdut.xcore.xr6p1.qb)=0 v(xdut.xcore.xr6p2.q)=1.0 v(xdut.xcore.xr6p2.qb)=0 v(xdut.xcore.xr6p3.q)=0 v(xdut.xcore.xr6p3.qb)=1.0
.ic v(xdut.xcore.xr7b0.q)=0 v(xdut.xcore.xr7b0.qb)=1.0 v(xdut.xcore.xr7b1.q)=0 v(xdut.xcore.xr7b1.qb)=1.0 v(xdut.xcore.xr7b2.q)=0 v(xdut.xcore.xr7b2.qb)=1.0 v(xdut.xcore.xr7b3.q)=0 v(xdut.xcore.xr7b3.qb)=1.0
.ic v(xdut.xcore.xr7b4.q)=0 v(xdut.xcore.xr7b4.qb)=1.0 v(xdut.xcore.xr7b5.q)=1.0 v(xdut.xcore.xr7b5.qb)=0 v(xdut.xcore.xr7b6.q)=1.0 v(xdut.xcore.xr7b6.qb)=0 v(xdut.xcore.xr7b7.q)=0 v(xdut.xcore.xr7b7.qb)=1.0
.ic v(xdut.xcore.xr7b8.q)=1.0 v(xdut.xcore.xr7b8.qb)=0 v(xdut.xcore.xr7b9.q)=0 v(xdut.xcore.xr7b9.qb)=1.0 v(xdut.xcore.xr7b10.q)=0 v(xdut.xcore.xr7b10.qb)=1.0 v(xdut.xcore.xr7b11.q)=1.0 v(xdut.xcore.xr7b11.qb)=0
.ic v(xdut.xcore.xr7p0.q)=0 v(xdut.xcore.xr7p0.qb)=1.0 v(xdut.xcore.xr7p1.q)=0 v(xdut.xcore.xr7p1.qb)=1.0 v(xdut.xcore.xr7p2.q)=1.0 v(xdut.xcore.xr7p2.qb)=0 v(xdut.xcore.xr7p3.q)=0 v(xdut.xcore.xr7p3.qb)=1.0
.ic v(xdut.xcore.xr8b0.q)=0 v(xdut.xcore.xr8b0.qb)=1.0 v(xdut.xcore.xr8b1.q)=0 v(xdut.xcore.xr8b1.qb)=1.0 v(xdut.xcore.xr8b2.q)=0 v(xdut.xcore.xr8b2.qb)=1.0 v(xdut.xcore.xr8b3.q)=1.0 v(xdut.xcore.xr8b3.qb)=0
.ic v(xdut.xcore.xr8b4.q)=1.0 v(xdut.xcore.xr8b4.qb)=0 v(xdut.xcore.xr8b5.q)=1.0 v(xdut.xcore.xr8b5.qb)=0 v(xdut.xcore.xr8b6.q)=1.0 v(xdut.xcore.xr8b6.qb)=0 v(xdut.xcore.xr8b7.q)=0 v(xdut.xcore.xr8b7.qb)=1.0
.ic v(xdut.xcore.xr8b8.q)=1.0 v(xdut.xcore.xr8b8.qb)=0 v(xdut.xcore.xr8b9.q)=0 v(xdut.xcore.xr8b9.qb)=1.0 v(xdut.xcore.xr8b10.q)=0 v(xdut.xcore.xr8b10.qb)=1.0 v(xdut.xcore.xr8b11.q)=0 v(xdut.xcore.xr8b11.qb)=1.0
.ic v(xdut.xcore.xr8p0.q)=1.0 v(xdut.xcore.xr8p0.qb)=0 v(xdut.xcore.xr8p1.q)=0 v(xdut.xcore.xr8p1.qb)=1.0 v(xdut.xcore.xr8p2.q)=1.0 v(xdut.xcore.xr8p2.qb)=0 v(xdut.xcore.xr8p3.q)=0 v(xdut.xcore.xr8p3.qb)=1.0
.ic v(xdut.xcore.xr9b0.q)=0 v(xdut.xcore.xr9b0.qb)=1.0 v(xdut.xcore.xr9b1.q)=0 v(xdut.xcore.xr9b1.qb)=1.0 v(xdut.xcore.xr9b2.q)=1.0 v(xdut.xcore.xr9b2.qb)=0 v(xdut.xcore.xr9b3.q)=1.0 v(xdut.xcore.xr9b3.qb)=0
.ic v(xdut.xcore.xr9b4.q)=1.0 v(xdut.xcore.xr9b4.qb)=0 v(xdut.xcore.xr9b5.q)=1.0 v(xdut.xcore.xr9b5.qb)=0 v(xdut.xcore.xr9b6.q)=1.0 v(xdut.xcore.xr9b6.qb)=0 v(xdut.xcore.xr9b7.q)=1.0 v(xdut.xcore.xr9b7.qb)=0
.ic v(xdut.xcore.xr9b8.q)=1.0 v(xdut.xcore.xr9b8.qb)=0 v(xdut.xcore.xr9b9.q)=1.0 v(xdut.xcore.xr9b9.qb)=0 v(xdut.xcore.xr9b10.q)=1.0 v(xdut.xcore.xr9b10.qb)=0 v(xdut.xcore.xr9b11.q)=0 v(xdut.xcore.xr9b11.qb)=1.0
.ic v(xdut.xcore.xr9p0.q)=1.0 v(xdut.xcore.xr9p0.qb)=0 v(xdut.xcore.xr9p1.q)=0 v(xdut.xcore.xr9p1.qb)=1.0 v(xdut.xcore.xr9p2.q)=0 v(xdut.xcore.xr9p2.qb)=1.0 v(xdut.xcore.xr9p3.q)=1.0 v(xdut.xcore.xr9p3.qb)=0
.ic v(xdut.xcore.xr10b0.q)=1.0 v(xdut.xcore.xr10b0.qb)=0 v(xdut.xcore.xr10b1.q)=1.0 v(xdut.xcore.xr10b1.qb)=0 v(xdut.xcore.xr10b2.q)=1.0 v(xdut.xcore.xr10b2.qb)=0 v(xdut.xcore.xr10b3.q)=1.0 v(xdut.xcore.xr10b3.qb)=0
.ic v(xdut.xcore.xr10b4.q)=1.0 v(xdut.xcore.xr10b4.qb)=0 v(xdut.xcore.xr10b5.q)=1.0 v(xdut.xcore.xr10b5.qb)=0 v(xdut.xcore.xr10b6.q)=0 v(xdut.xcore.xr10b6.qb)=1.0 v(xdut.xcore.xr10b7.q)=0 v(xdut.xcore.xr10b7.qb)=1.0
.ic v(xdut.xcore.xr10b8.q)=0 v(xdut.xcore.xr10b8.qb)=1.0 v(xdut.xcore.xr10b9.q)=0 v(xdut.xcore.xr10b9.qb)=1.0 v(xdut.xcore.xr10b10.q)=1.0 v(xdut.xcore.xr10b10.qb)=0 v(xdut.xcore.xr10b11.q)=1.0 v(xdut.xcore.xr10b11.qb)=0
.ic v(xdut.xcore.xr10p0.q)=0 v(xdut.xcore.xr10p0.qb)=1.0 v(xdut.xcore.xr10p1.q)=0 v(xdut.xcore.xr10p1.qb)=1.0 v(xdut.xcore.xr10p2.q)=0 v(xdut.xcore.xr10p2.qb)=1.0 v(xdut.xcore.xr10p3.q)=1.0 v(xdut.xcore.xr10p3.qb)=0
.ic v(xdut.xcore.xr11b0.q)=1.0 v(xdut.xcore.xr11b0.qb)=0 v(xdut.xcore.xr11b1.q)=0 v(xdut.xcore.xr11b1.qb)=1.0 v(xdut.xcore.xr11b2.q)=0 v(xdut.xcore.xr11b2.qb)=1.0 v(xdut.xcore.xr11b3.q)=0 v(xdut.xcore.xr11b3.qb)=1.0
.ic v(xdut.xcore.xr11b4.q)=1.0 v(xdut.xcore.xr11b4.qb)=0 v(xdut.xcore.xr11b5.q)=0 v(xdut.xcore.xr11b5.qb)=1.0 v(xdut.xcore.xr11b6.q)=0 v(xdut.xcore.xr11b6.qb)=1.0 v(xdut.xcore.xr11b7.q)=0 v(xdut.xcore.xr11b7.qb)=1.0
.ic v(xdut.xcore.xr11b8.q)=0 v(xdut.xcore.xr11b8.qb)=1.0 v(xdut.xcore.xr11b9.q)=1.0 v(xdut.xcore.xr11b9.qb)=0 v(xdut.xcore.xr11b10.q)=1.0 v(xdut.xcore.xr11b10.qb)=0 v(xdut.xcore.xr11b11.q)=1.0 v(xdut.xcore.xr11b11.qb)=0
.ic v(xdut.xcore.xr11p0.q)=1.0 v(xdut.xcore.xr11p0.qb)=0 v(xdut.xcore.xr11p1.q)=0 v(xdut.xcore.xr11p1.qb)=1.0 v(xdut.xcore.xr11p2.q)=1.0 v(xdut.xcore.xr11p2.qb)=0 v(xdut.xcore.xr11p3.q)=0 v(xdut.xcore.xr11p3.qb)=1.0
.ic v(xdut.xcore.xr12b0.q)=1.0 v(xdut.xcore.xr12b0.qb)=0 v(xdut.xcore.xr12b1.q)=0 v(xdut.xcore.xr12b1.qb)=1.0 v(xdut.xcore.xr12b2.q)=1.0 v(xdut.xcore.xr12b2.qb)=0 v(xdut.xcore.xr12b3.q)=0 v(xdut.xcore.xr12b3.qb)=1.0
.ic v(xdut.xcore.xr12b4.q)=1.0 v(xdut.xcore.xr12b4.qb)=0 v(xdut.xcore.xr12b5.q)=1.0 v(xdut.xcore.xr12b5.qb)=0 v(xdut.xcore.xr12b6.q)=1.0 v(xdut.xcore.xr12b6.qb)=0 v(xdut.xcore.xr12b7.q)=1.0 v(xdut.xcore.xr12b7.qb)=0
.ic v(xdut.xcore.xr12b8.q)=1.0 v(xdut.xcore.xr12b8.qb)=0 v(xdut.xcore.xr12b9.q)=0 v(xdut.xcore.xr12b9.qb)=1.0 v(xdut.xcore.xr12b10.q)=0 v(xdut.xcore.xr12b10.qb)=1.0 v(xdut.xcore.xr12b11.q)=0 v(xdut.xcore.xr12b11.qb)=1.0
.ic v(xdut.xcore.xr12p0.q)=1.0 v(xdut.xcore.xr12p0.qb)=0 v(xdut.xcore.xr12p1.q)=1.0 v(xdut.xcore.xr12p1.qb)=0 v(xdut.xcore.xr12p2.q)=1.0 v(xdut.xcore.xr12p2.qb)=0 v(xdut.xcore.xr12p3.q)=0 v(xdut.xcore.xr12p3.qb)=1.0
.ic v(xdut.xcore.xr13b0.q)=0 v(xdut.xcore.xr13b0.qb)=1.0 v(xdut.xcore.xr13b1.q)=0 v(xdut.xcore.xr13b1.qb)=1.0 v(xdut.xcore.xr13b2.q)=1.0 v(xdut.xcore.xr13b2.qb)=0 v(xdut.xcore.xr13b3.q)=1.0 v(xdut.xcore.xr13b3.qb)=0
.ic v(xdut.xcore.xr13b4.q)=1.0 v(xdut.xcore.xr13b4.qb)=0 v(xdut.xcore.xr13b5.q)=1.0 v(xdut.xcore.xr13b5.qb)=0 v(xdut.xcore.xr13b6.q)=0 v(xdut.xcore.xr13b6.qb)=1.0 v(xdut.xcore.xr13b7.q)=1.0 v(xdut.xcore.xr13b7.qb)=0
.ic v(xdut.xcore.xr13b8.q)=1.0 v(xdut.xcore.xr13b8.qb)=0 v(xdut.xcore.xr13b9.q)=1.0 v(xdut.xcore.xr13b9.qb)=0 v(xdut.xcore.xr13b10.q)=1.0 v(xdut.xcore.xr13b10.qb)=0 v(xdut.xcore.xr13b11.q)=0 v(xdut.xcore.xr13b11.qb)=1.0
.ic v(xdut.xcore.xr13p0.q)=0 v(xdut.xcore.xr13p0.qb)=1.0 v(xdut.xcore.xr13p1.q)=0 v(xdut.xcore.xr13p1.qb)=1.0 v(xdut.xcore.xr13p2.q)=0 v(xdut.xcore.xr13p2.qb)=1.0 v(xdut.xcore.xr13p3.q)=1.0 v(xdut.xcore.xr13p3.qb)=0
.ic v(xdut.xcore.xr14b0.q)=0 v(xdut.xcore.xr14b0.qb)=1.0 v(xdut.xcore.xr14b1.q)=1.0 v(xdut.xcore.xr14b1.qb)=0 v(xdut.xcore.xr14b2.q)=0 v(xdut.xcore.xr14b2.qb)=1.0 v(xdut.xcore.xr14b3.q)=1.0 v(xdut.xcore.xr14b3.qb)=0
.ic v(xdut.xcore.xr14b4.q)=0 v(xdut.xcore.xr14b4.qb)=1.0 v(xdut.xcore.xr14b5.q)=1.0 v(xdut.xcore.xr14b5.qb)=0 v(xdut.xcore.xr14b6.q)=1.0 v(xdut.xcore.xr14b6.qb)=0 v(xdut.xcore.xr14b7.q)=0 v(xdut.xcore.xr14b7.qb)=1.0
.ic v(xdut.xcore.xr14b8.q)=1.0 v(xdut.xcore.xr14b8.qb)=0 v(xdut.xcore.xr14b9.q)=1.0 v(xdut.xcore.xr14b9.qb)=0 v(xdut.xcore.xr14b10.q)=0 v(xdut.xcore.xr14b10.qb)=1.0 v(xdut.xcore.xr14b11.q)=0 v(xdut.xcore.xr14b11.qb)=1.0
.ic v(xdut.xcore.xr14p0.q)=0 v(xdut.xcore.xr14p0.qb)=1.0 v(xdut.xcore.xr14p1.q)=1.0 v(xdut.xcore.xr14p1.qb)=0 v(xdut.xcore.xr14p2.q)=1.0 v(xdut.xcore.xr14p2.qb)=0 v(xdut.xcore.xr14p3.q)=0 v(xdut.xcore.xr14p3.qb)=1.0
.ic v(xdut.xcore.xr15b0.q)=1.0 v(xdut.xcore.xr15b0.qb)=0 v(xdut.xcore.xr15b1.q)=0 v(xdut.xcore.xr15b1.qb)=1.0 v(xdut.xcore.xr15b2.q)=1.0 v(xdut.xcore.xr15b2.qb)=0 v(xdut.xcore.xr15b3.q)=1.0 v(xdut.xcore.xr15b3.qb)=0
.ic v(xdut.xcore.xr15b4.q)=0 v(xdut.xcore.xr15b4.qb)=1.0 v(xdut.xcore.xr15b5.q)=0 v(xdut.xcore.xr15b5.qb)=1.0 v(xdut.xcore.xr15b6.q)=0 v(xdut.xcore.xr15b6.qb)=1.0 v(xdut.xcore.xr15b7.q)=0 v(xdut.xcore.xr15b7.qb)=1.0
.ic v(xdut.xcore.xr15b8.q)=0 v(xdut.xcore.xr15b8.qb)=1.0 v(xdut.xcore.xr15b9.q)=1.0 v(xdut.xcore.xr15b9.qb)=0 v(xdut.xcore.xr15b10.q)=0 v(xdut.xcore.xr15b10.qb)=1.0 v(xdut.xcore.xr15b11.q)=1.0 v(xdut.xcore.xr15b11.qb)=0
.ic v(xdut.xcore.xr15p0.q)=1.0 v(xdut.xcore.xr15p0.qb)=0 v(xdut.xcore.xr15p1.q)=0 v(xdut.xcore.xr15p1.qb)=1.0 v(xdut.xcore.xr15p2.q)=1.0 v(xdut.xcore.xr15p2.qb)=0 v(xdut.xcore.xr15p3.q)=0 v(xdut.xcore.xr15p3.qb)=1.0
.ic v(xdut.xhdr.x)=1.0 v(xdut.xhdr.xb)=0 v(xdut.xhdr.hg)=1.0
