* written by scripts/int1_loop_stimulus.py, input and code tables of int1_loop
VINP inp_src 0 pwl(0.0000n 0.000000 100.0000n 0.600000 113.0000n 0.600000 113.1000n 0.600000 138.0000n 0.600000 138.1000n 0.600000 163.0000n 0.600000 163.1000n 0.600000 188.0000n 0.600000 188.1000n 0.556429 213.0000n 0.556429 213.1000n 0.658571 238.0000n 0.658571 238.1000n 0.587143 263.0000n 0.587143 263.1000n 0.759286 288.0000n 0.759286 288.1000n 0.652857 313.0000n 0.652857 313.1000n 0.556429 338.0000n 0.556429 338.1000n 0.658571 363.0000n 0.658571 363.1000n 0.501429 388.0000n 0.501429 388.1000n 0.673571 413.0000n 0.673571 413.1000n 0.567143 438.0000n 0.567143 438.1000n 0.899286 463.0000n 0.899286 463.1000n 0.572857 488.0000n 0.572857 488.1000n 0.501429 513.0000n 0.501429 513.1000n 0.673571 538.0000n 0.673571 538.1000n 0.481429 563.0000n 0.481429 563.1000n 0.813571 588.0000n 0.813571 588.1000n 0.487143 613.0000n 0.487143 613.1000n 0.844286 638.0000n 0.844286 638.1000n 0.587857 663.0000n 0.587857 663.1000n 0.481429 688.0000n 0.481429 688.1000n 0.813571 713.0000n 0.813571 713.1000n 0.401429 738.0000n 0.401429 738.1000n 0.758571 763.0000n 0.758571 763.1000n 0.502143 788.0000n 0.502143 788.1000n 0.824286 813.0000n 0.824286 813.1000n 0.727857 838.0000n 0.727857 838.1000n 0.401429 863.0000n 0.401429 863.1000n 0.758571 888.0000n 0.758571 888.1000n 0.416429 913.0000n 0.416429 913.1000n 0.738571 938.0000n 0.738571 938.1000n 0.642143 963.0000n 0.642143 963.1000n 0.744286 988.0000n 0.744286 988.1000n 0.672857 1013.0000n 0.672857 1013.1000n 0.416429 1038.0000n 0.416429 1038.1000n 0.738571 1063.0000n 0.738571 1063.1000n 0.556429 1088.0000n 0.556429 1088.1000n 0.658571 1113.0000n 0.658571 1113.1000n 0.587143 1138.0000n 0.587143 1138.1000n 0.759286 1163.0000n 0.759286 1163.1000n 0.652857 1188.0000n 0.652857 1188.1000n 0.556429 1213.0000n 0.556429 1213.1000n 0.658571 1238.0000n 0.658571 1238.1000n 0.501429 1263.0000n 0.501429 1263.1000n 0.673571 1288.0000n 0.673571 1288.1000n 0.567143 1313.0000n 0.567143 1313.1000n 0.899286 1338.0000n 0.899286 1338.1000n 0.572857 1363.0000n 0.572857 1363.1000n 0.501429 1388.0000n 0.501429 1388.1000n 0.673571 1413.0000n 0.673571 1413.1000n 0.481429 1438.0000n 0.481429 1438.1000n 0.813571 1463.0000n 0.813571 1463.1000n 0.487143 1488.0000n 0.487143 1488.1000n 0.844286 1513.0000n 0.844286 1513.1000n 0.587857 1538.0000n 0.587857 1538.1000n 0.481429 1563.0000n 0.481429 1563.1000n 0.813571 1588.0000n 0.813571 1588.1000n 0.401429 1613.0000n 0.401429 1613.1000n 0.758571 1638.0000n 0.758571 1638.1000n 0.502143 1663.0000n 0.502143 1663.1000n 0.824286 1688.0000n 0.824286 1688.1000n 0.727857 1713.0000n 0.727857 1713.1000n 0.401429 1738.0000n 0.401429 1738.1000n 0.758571 1763.0000n 0.758571 1763.1000n 0.416429 1788.0000n 0.416429 1788.1000n 0.738571 1813.0000n 0.738571 1813.1000n 0.642143 1838.0000n 0.642143 1838.1000n 0.744286 1863.0000n 0.744286 1863.1000n 0.672857 1888.0000n 0.672857 1888.1000n 0.416429 1913.0000n 0.416429 1913.1000n 0.738571 1938.0000n 0.738571 1938.1000n 0.556429 1963.0000n 0.556429 1963.1000n 0.658571 1988.0000n 0.658571 1988.1000n 0.587143 2013.0000n 0.587143 2013.1000n 0.759286 2038.0000n 0.759286 2038.1000n 0.652857 2063.0000n 0.652857 2063.1000n 0.556429 2088.0000n 0.556429 2088.1000n 0.658571 2113.0000n 0.658571 2113.1000n 0.501429 2138.0000n 0.501429 2138.1000n 0.673571 2163.0000n 0.673571 2163.1000n 0.567143 2188.0000n 0.567143 2188.1000n 0.899286 2213.0000n 0.899286 2213.1000n 0.572857 2238.0000n 0.572857 2238.1000n 0.501429 2263.0000n 0.501429 2263.1000n 0.673571 2288.0000n 0.673571 2288.1000n 0.481429 2313.0000n 0.481429 2313.1000n 0.813571 2338.0000n 0.813571 2338.1000n 0.487143 2363.0000n 0.487143 2363.1000n 0.844286)
VINN inn_src 0 pwl(0.0000n 0.000000 100.0000n 0.600000 113.0000n 0.600000 113.1000n 0.600000 138.0000n 0.600000 138.1000n 0.600000 163.0000n 0.600000 163.1000n 0.600000 188.0000n 0.600000 188.1000n 0.643571 213.0000n 0.643571 213.1000n 0.541429 238.0000n 0.541429 238.1000n 0.612857 263.0000n 0.612857 263.1000n 0.440714 288.0000n 0.440714 288.1000n 0.547143 313.0000n 0.547143 313.1000n 0.643571 338.0000n 0.643571 338.1000n 0.541429 363.0000n 0.541429 363.1000n 0.698571 388.0000n 0.698571 388.1000n 0.526429 413.0000n 0.526429 413.1000n 0.632857 438.0000n 0.632857 438.1000n 0.300714 463.0000n 0.300714 463.1000n 0.627143 488.0000n 0.627143 488.1000n 0.698571 513.0000n 0.698571 513.1000n 0.526429 538.0000n 0.526429 538.1000n 0.718571 563.0000n 0.718571 563.1000n 0.386429 588.0000n 0.386429 588.1000n 0.712857 613.0000n 0.712857 613.1000n 0.355714 638.0000n 0.355714 638.1000n 0.612143 663.0000n 0.612143 663.1000n 0.718571 688.0000n 0.718571 688.1000n 0.386429 713.0000n 0.386429 713.1000n 0.798571 738.0000n 0.798571 738.1000n 0.441429 763.0000n 0.441429 763.1000n 0.697857 788.0000n 0.697857 788.1000n 0.375714 813.0000n 0.375714 813.1000n 0.472143 838.0000n 0.472143 838.1000n 0.798571 863.0000n 0.798571 863.1000n 0.441429 888.0000n 0.441429 888.1000n 0.783571 913.0000n 0.783571 913.1000n 0.461429 938.0000n 0.461429 938.1000n 0.557857 963.0000n 0.557857 963.1000n 0.455714 988.0000n 0.455714 988.1000n 0.527143 1013.0000n 0.527143 1013.1000n 0.783571 1038.0000n 0.783571 1038.1000n 0.461429 1063.0000n 0.461429 1063.1000n 0.643571 1088.0000n 0.643571 1088.1000n 0.541429 1113.0000n 0.541429 1113.1000n 0.612857 1138.0000n 0.612857 1138.1000n 0.440714 1163.0000n 0.440714 1163.1000n 0.547143 1188.0000n 0.547143 1188.1000n 0.643571 1213.0000n 0.643571 1213.1000n 0.541429 1238.0000n 0.541429 1238.1000n 0.698571 1263.0000n 0.698571 1263.1000n 0.526429 1288.0000n 0.526429 1288.1000n 0.632857 1313.0000n 0.632857 1313.1000n 0.300714 1338.0000n 0.300714 1338.1000n 0.627143 1363.0000n 0.627143 1363.1000n 0.698571 1388.0000n 0.698571 1388.1000n 0.526429 1413.0000n 0.526429 1413.1000n 0.718571 1438.0000n 0.718571 1438.1000n 0.386429 1463.0000n 0.386429 1463.1000n 0.712857 1488.0000n 0.712857 1488.1000n 0.355714 1513.0000n 0.355714 1513.1000n 0.612143 1538.0000n 0.612143 1538.1000n 0.718571 1563.0000n 0.718571 1563.1000n 0.386429 1588.0000n 0.386429 1588.1000n 0.798571 1613.0000n 0.798571 1613.1000n 0.441429 1638.0000n 0.441429 1638.1000n 0.697857 1663.0000n 0.697857 1663.1000n 0.375714 1688.0000n 0.375714 1688.1000n 0.472143 1713.0000n 0.472143 1713.1000n 0.798571 1738.0000n 0.798571 1738.1000n 0.441429 1763.0000n 0.441429 1763.1000n 0.783571 1788.0000n 0.783571 1788.1000n 0.461429 1813.0000n 0.461429 1813.1000n 0.557857 1838.0000n 0.557857 1838.1000n 0.455714 1863.0000n 0.455714 1863.1000n 0.527143 1888.0000n 0.527143 1888.1000n 0.783571 1913.0000n 0.783571 1913.1000n 0.461429 1938.0000n 0.461429 1938.1000n 0.643571 1963.0000n 0.643571 1963.1000n 0.541429 1988.0000n 0.541429 1988.1000n 0.612857 2013.0000n 0.612857 2013.1000n 0.440714 2038.0000n 0.440714 2038.1000n 0.547143 2063.0000n 0.547143 2063.1000n 0.643571 2088.0000n 0.643571 2088.1000n 0.541429 2113.0000n 0.541429 2113.1000n 0.698571 2138.0000n 0.698571 2138.1000n 0.526429 2163.0000n 0.526429 2163.1000n 0.632857 2188.0000n 0.632857 2188.1000n 0.300714 2213.0000n 0.300714 2213.1000n 0.627143 2238.0000n 0.627143 2238.1000n 0.698571 2263.0000n 0.698571 2263.1000n 0.526429 2288.0000n 0.526429 2288.1000n 0.718571 2313.0000n 0.718571 2313.1000n 0.386429 2338.0000n 0.386429 2338.1000n 0.712857 2363.0000n 0.712857 2363.1000n 0.355714)
VCODE code 0 pwl(0.0000n 4.000000 32.0000n 4.000000 32.1000n 3.000000 57.0000n 3.000000 57.1000n 4.000000 82.0000n 4.000000 82.1000n 3.000000 107.0000n 3.000000 107.1000n 4.000000 132.0000n 4.000000 132.1000n 3.000000 157.0000n 3.000000 157.1000n 4.000000 182.0000n 4.000000 182.1000n 3.000000 207.0000n 3.000000 207.1000n 2.000000 232.0000n 2.000000 232.1000n 5.000000 257.0000n 5.000000 257.1000n 3.000000 282.0000n 3.000000 282.1000n 6.000000 307.0000n 6.000000 307.1000n 4.000000 332.0000n 4.000000 332.1000n 2.000000 357.0000n 2.000000 357.1000n 5.000000 382.0000n 5.000000 382.1000n 2.000000 407.0000n 2.000000 407.1000n 5.000000 432.0000n 5.000000 432.1000n 3.000000 457.0000n 3.000000 457.1000n 6.000000 482.0000n 6.000000 482.1000n 4.000000 507.0000n 4.000000 507.1000n 2.000000 532.0000n 2.000000 532.1000n 5.000000 557.0000n 5.000000 557.1000n 2.000000 582.0000n 2.000000 582.1000n 5.000000 607.0000n 5.000000 607.1000n 3.000000 632.0000n 3.000000 632.1000n 6.000000 657.0000n 6.000000 657.1000n 4.000000 682.0000n 4.000000 682.1000n 2.000000 707.0000n 2.000000 707.1000n 5.000000 732.0000n 5.000000 732.1000n 2.000000 757.0000n 2.000000 757.1000n 5.000000 782.0000n 5.000000 782.1000n 3.000000 807.0000n 3.000000 807.1000n 6.000000 832.0000n 6.000000 832.1000n 4.000000 857.0000n 4.000000 857.1000n 2.000000 882.0000n 2.000000 882.1000n 5.000000 907.0000n 5.000000 907.1000n 2.000000 932.0000n 2.000000 932.1000n 5.000000 957.0000n 5.000000 957.1000n 3.000000 982.0000n 3.000000 982.1000n 6.000000 1007.0000n 6.000000 1007.1000n 4.000000 1032.0000n 4.000000 1032.1000n 2.000000 1057.0000n 2.000000 1057.1000n 5.000000 1082.0000n 5.000000 1082.1000n 2.000000 1107.0000n 2.000000 1107.1000n 5.000000 1132.0000n 5.000000 1132.1000n 3.000000 1157.0000n 3.000000 1157.1000n 6.000000 1182.0000n 6.000000 1182.1000n 4.000000 1207.0000n 4.000000 1207.1000n 2.000000 1232.0000n 2.000000 1232.1000n 5.000000 1257.0000n 5.000000 1257.1000n 2.000000 1282.0000n 2.000000 1282.1000n 5.000000 1307.0000n 5.000000 1307.1000n 3.000000 1332.0000n 3.000000 1332.1000n 6.000000 1357.0000n 6.000000 1357.1000n 4.000000 1382.0000n 4.000000 1382.1000n 2.000000 1407.0000n 2.000000 1407.1000n 5.000000 1432.0000n 5.000000 1432.1000n 2.000000 1457.0000n 2.000000 1457.1000n 5.000000 1482.0000n 5.000000 1482.1000n 3.000000 1507.0000n 3.000000 1507.1000n 6.000000 1532.0000n 6.000000 1532.1000n 4.000000 1557.0000n 4.000000 1557.1000n 2.000000 1582.0000n 2.000000 1582.1000n 5.000000 1607.0000n 5.000000 1607.1000n 2.000000 1632.0000n 2.000000 1632.1000n 5.000000 1657.0000n 5.000000 1657.1000n 3.000000 1682.0000n 3.000000 1682.1000n 6.000000 1707.0000n 6.000000 1707.1000n 4.000000 1732.0000n 4.000000 1732.1000n 2.000000 1757.0000n 2.000000 1757.1000n 5.000000 1782.0000n 5.000000 1782.1000n 2.000000 1807.0000n 2.000000 1807.1000n 5.000000 1832.0000n 5.000000 1832.1000n 3.000000 1857.0000n 3.000000 1857.1000n 6.000000 1882.0000n 6.000000 1882.1000n 4.000000 1907.0000n 4.000000 1907.1000n 2.000000 1932.0000n 2.000000 1932.1000n 5.000000 1957.0000n 5.000000 1957.1000n 2.000000 1982.0000n 2.000000 1982.1000n 5.000000 2007.0000n 5.000000 2007.1000n 3.000000 2032.0000n 3.000000 2032.1000n 6.000000 2057.0000n 6.000000 2057.1000n 4.000000 2082.0000n 4.000000 2082.1000n 2.000000 2107.0000n 2.000000 2107.1000n 5.000000 2132.0000n 5.000000 2132.1000n 2.000000 2157.0000n 2.000000 2157.1000n 5.000000 2182.0000n 5.000000 2182.1000n 3.000000 2207.0000n 3.000000 2207.1000n 6.000000 2232.0000n 6.000000 2232.1000n 4.000000 2257.0000n 4.000000 2257.1000n 2.000000 2282.0000n 2.000000 2282.1000n 5.000000 2307.0000n 5.000000 2307.1000n 2.000000 2332.0000n 2.000000 2332.1000n 5.000000 2357.0000n 5.000000 2357.1000n 3.000000 2382.0000n 3.000000 2382.1000n 6.000000)
