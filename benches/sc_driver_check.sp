SC driver check, data wire and forwarded clock wire at code 11
.include $ROOT/benches/channel_ladder.spice
.include $ROOT/circuits/sc_driver_wires.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param data_on=1 clock_on=0

* SUPPLIES
Vdd_logic vdd_logic 0 {vdd}
Vdd_pads vdd_pads 0 {vdd}
Vdd_main_pre vdd_main_pre 0 {vdd}
Vdd_post_pre vdd_post_pre 0 {vdd}
Vdd_driver vdd_driver 0 {vdd}
Vmid mid 0 {vdd/2}

* STIMULUS
* 48 bits of 1010, then PRBS7 (x^7+x^6+1) with its first bits repeated
Vdata data_word 0 pwl(
+ 0.000n {vdd*data_on} 2.980n {vdd*data_on} 3.020n 0 3.980n 0 4.020n {vdd*data_on} 4.980n {vdd*data_on}
+ 5.020n 0 5.980n 0 6.020n {vdd*data_on} 6.980n {vdd*data_on} 7.020n 0 7.980n 0
+ 8.020n {vdd*data_on} 8.980n {vdd*data_on} 9.020n 0 9.980n 0 10.020n {vdd*data_on} 10.980n {vdd*data_on}
+ 11.020n 0 11.980n 0 12.020n {vdd*data_on} 12.980n {vdd*data_on} 13.020n 0 13.980n 0
+ 14.020n {vdd*data_on} 14.980n {vdd*data_on} 15.020n 0 15.980n 0 16.020n {vdd*data_on} 16.980n {vdd*data_on}
+ 17.020n 0 17.980n 0 18.020n {vdd*data_on} 18.980n {vdd*data_on} 19.020n 0 19.980n 0
+ 20.020n {vdd*data_on} 20.980n {vdd*data_on} 21.020n 0 21.980n 0 22.020n {vdd*data_on} 22.980n {vdd*data_on}
+ 23.020n 0 23.980n 0 24.020n {vdd*data_on} 24.980n {vdd*data_on} 25.020n 0 25.980n 0
+ 26.020n {vdd*data_on} 26.980n {vdd*data_on} 27.020n 0 27.980n 0 28.020n {vdd*data_on} 28.980n {vdd*data_on}
+ 29.020n 0 29.980n 0 30.020n {vdd*data_on} 30.980n {vdd*data_on} 31.020n 0 31.980n 0
+ 32.020n {vdd*data_on} 32.980n {vdd*data_on} 33.020n 0 33.980n 0 34.020n {vdd*data_on} 34.980n {vdd*data_on}
+ 35.020n 0 35.980n 0 36.020n {vdd*data_on} 36.980n {vdd*data_on} 37.020n 0 37.980n 0
+ 38.020n {vdd*data_on} 38.980n {vdd*data_on} 39.020n 0 39.980n 0 40.020n {vdd*data_on} 40.980n {vdd*data_on}
+ 41.020n 0 41.980n 0 42.020n {vdd*data_on} 42.980n {vdd*data_on} 43.020n 0 43.980n 0
+ 44.020n {vdd*data_on} 44.980n {vdd*data_on} 45.020n 0 45.980n 0 46.020n {vdd*data_on} 46.980n {vdd*data_on}
+ 47.020n 0 47.980n 0 48.020n {vdd*data_on} 48.980n {vdd*data_on} 49.020n 0 49.980n 0
+ 50.020n {vdd*data_on} 56.980n {vdd*data_on} 57.020n 0 62.980n 0 63.020n {vdd*data_on} 63.980n {vdd*data_on}
+ 64.020n 0 68.980n 0 69.020n {vdd*data_on} 70.980n {vdd*data_on} 71.020n 0 74.980n 0
+ 75.020n {vdd*data_on} 75.980n {vdd*data_on} 76.020n 0 76.980n 0 77.020n {vdd*data_on} 77.980n {vdd*data_on}
+ 78.020n 0 80.980n 0 81.020n {vdd*data_on} 84.980n {vdd*data_on} 85.020n 0 86.980n 0
+ 87.020n {vdd*data_on} 87.980n {vdd*data_on} 88.020n 0 90.980n 0 91.020n {vdd*data_on} 91.980n {vdd*data_on}
+ 92.020n 0 92.980n 0 93.020n {vdd*data_on} 94.980n {vdd*data_on} 95.020n 0 96.980n 0
+ 97.020n {vdd*data_on} 99.980n {vdd*data_on} 100.020n 0 100.980n 0 101.020n {vdd*data_on} 101.980n {vdd*data_on}
+ 102.020n 0 102.980n 0 103.020n {vdd*data_on} 103.980n {vdd*data_on} 104.020n 0 105.980n 0
+ 106.020n {vdd*data_on} 110.980n {vdd*data_on} 111.020n 0 111.980n 0 112.020n {vdd*data_on} 112.980n {vdd*data_on}
+ 113.020n 0 116.980n 0 117.020n {vdd*data_on} 119.980n {vdd*data_on} 120.020n 0 122.980n 0
+ 123.020n {vdd*data_on} 123.980n {vdd*data_on} 124.020n 0 125.980n 0 126.020n {vdd*data_on} 126.980n {vdd*data_on}
+ 127.020n 0 128.980n 0 129.020n {vdd*data_on} 130.980n {vdd*data_on} 131.020n 0 131.980n 0
+ 132.020n {vdd*data_on} 133.980n {vdd*data_on} 134.020n 0 134.980n 0 135.020n {vdd*data_on} 135.980n {vdd*data_on}
+ 136.020n 0 136.980n 0 137.020n {vdd*data_on} 138.980n {vdd*data_on} 139.020n 0 139.980n 0
+ 140.020n {vdd*data_on} 143.980n {vdd*data_on} 144.020n 0 144.980n 0 145.020n {vdd*data_on} 146.980n {vdd*data_on}
+ 147.020n 0 149.980n 0 150.020n {vdd*data_on} 151.980n {vdd*data_on} 152.020n 0 152.980n 0
+ 153.020n {vdd*data_on} 153.980n {vdd*data_on} 154.020n 0 155.980n 0 156.020n {vdd*data_on} 156.980n {vdd*data_on}
+ 157.020n 0 157.980n 0 158.020n {vdd*data_on} 160.980n {vdd*data_on} 161.020n 0 161.980n 0
+ 162.020n {vdd*data_on} 164.980n {vdd*data_on} 165.020n 0 166.980n 0 167.020n {vdd*data_on} 168.980n {vdd*data_on}
+ 169.020n 0 170.980n 0 171.020n {vdd*data_on} 171.980n {vdd*data_on} 172.020n 0 172.980n 0
+ 173.020n {vdd*data_on} 173.980n {vdd*data_on} 174.020n 0 174.980n 0 175.020n {vdd*data_on} 175.980n {vdd*data_on}
+ 176.020n 0 176.980n 0 177.020n {vdd*data_on} 183.980n {vdd*data_on} 184.020n 0
+ )
* the same bits one UI late for the post tap
Vpost post_word 0 pwl(
+ 0.000n 0 2.980n 0 3.020n {vdd*data_on} 3.980n {vdd*data_on} 4.020n 0 4.980n 0
+ 5.020n {vdd*data_on} 5.980n {vdd*data_on} 6.020n 0 6.980n 0 7.020n {vdd*data_on} 7.980n {vdd*data_on}
+ 8.020n 0 8.980n 0 9.020n {vdd*data_on} 9.980n {vdd*data_on} 10.020n 0 10.980n 0
+ 11.020n {vdd*data_on} 11.980n {vdd*data_on} 12.020n 0 12.980n 0 13.020n {vdd*data_on} 13.980n {vdd*data_on}
+ 14.020n 0 14.980n 0 15.020n {vdd*data_on} 15.980n {vdd*data_on} 16.020n 0 16.980n 0
+ 17.020n {vdd*data_on} 17.980n {vdd*data_on} 18.020n 0 18.980n 0 19.020n {vdd*data_on} 19.980n {vdd*data_on}
+ 20.020n 0 20.980n 0 21.020n {vdd*data_on} 21.980n {vdd*data_on} 22.020n 0 22.980n 0
+ 23.020n {vdd*data_on} 23.980n {vdd*data_on} 24.020n 0 24.980n 0 25.020n {vdd*data_on} 25.980n {vdd*data_on}
+ 26.020n 0 26.980n 0 27.020n {vdd*data_on} 27.980n {vdd*data_on} 28.020n 0 28.980n 0
+ 29.020n {vdd*data_on} 29.980n {vdd*data_on} 30.020n 0 30.980n 0 31.020n {vdd*data_on} 31.980n {vdd*data_on}
+ 32.020n 0 32.980n 0 33.020n {vdd*data_on} 33.980n {vdd*data_on} 34.020n 0 34.980n 0
+ 35.020n {vdd*data_on} 35.980n {vdd*data_on} 36.020n 0 36.980n 0 37.020n {vdd*data_on} 37.980n {vdd*data_on}
+ 38.020n 0 38.980n 0 39.020n {vdd*data_on} 39.980n {vdd*data_on} 40.020n 0 40.980n 0
+ 41.020n {vdd*data_on} 41.980n {vdd*data_on} 42.020n 0 42.980n 0 43.020n {vdd*data_on} 43.980n {vdd*data_on}
+ 44.020n 0 44.980n 0 45.020n {vdd*data_on} 45.980n {vdd*data_on} 46.020n 0 46.980n 0
+ 47.020n {vdd*data_on} 47.980n {vdd*data_on} 48.020n 0 48.980n 0 49.020n {vdd*data_on} 49.980n {vdd*data_on}
+ 50.020n 0 50.980n 0 51.020n {vdd*data_on} 57.980n {vdd*data_on} 58.020n 0 63.980n 0
+ 64.020n {vdd*data_on} 64.980n {vdd*data_on} 65.020n 0 69.980n 0 70.020n {vdd*data_on} 71.980n {vdd*data_on}
+ 72.020n 0 75.980n 0 76.020n {vdd*data_on} 76.980n {vdd*data_on} 77.020n 0 77.980n 0
+ 78.020n {vdd*data_on} 78.980n {vdd*data_on} 79.020n 0 81.980n 0 82.020n {vdd*data_on} 85.980n {vdd*data_on}
+ 86.020n 0 87.980n 0 88.020n {vdd*data_on} 88.980n {vdd*data_on} 89.020n 0 91.980n 0
+ 92.020n {vdd*data_on} 92.980n {vdd*data_on} 93.020n 0 93.980n 0 94.020n {vdd*data_on} 95.980n {vdd*data_on}
+ 96.020n 0 97.980n 0 98.020n {vdd*data_on} 100.980n {vdd*data_on} 101.020n 0 101.980n 0
+ 102.020n {vdd*data_on} 102.980n {vdd*data_on} 103.020n 0 103.980n 0 104.020n {vdd*data_on} 104.980n {vdd*data_on}
+ 105.020n 0 106.980n 0 107.020n {vdd*data_on} 111.980n {vdd*data_on} 112.020n 0 112.980n 0
+ 113.020n {vdd*data_on} 113.980n {vdd*data_on} 114.020n 0 117.980n 0 118.020n {vdd*data_on} 120.980n {vdd*data_on}
+ 121.020n 0 123.980n 0 124.020n {vdd*data_on} 124.980n {vdd*data_on} 125.020n 0 126.980n 0
+ 127.020n {vdd*data_on} 127.980n {vdd*data_on} 128.020n 0 129.980n 0 130.020n {vdd*data_on} 131.980n {vdd*data_on}
+ 132.020n 0 132.980n 0 133.020n {vdd*data_on} 134.980n {vdd*data_on} 135.020n 0 135.980n 0
+ 136.020n {vdd*data_on} 136.980n {vdd*data_on} 137.020n 0 137.980n 0 138.020n {vdd*data_on} 139.980n {vdd*data_on}
+ 140.020n 0 140.980n 0 141.020n {vdd*data_on} 144.980n {vdd*data_on} 145.020n 0 145.980n 0
+ 146.020n {vdd*data_on} 147.980n {vdd*data_on} 148.020n 0 150.980n 0 151.020n {vdd*data_on} 152.980n {vdd*data_on}
+ 153.020n 0 153.980n 0 154.020n {vdd*data_on} 154.980n {vdd*data_on} 155.020n 0 156.980n 0
+ 157.020n {vdd*data_on} 157.980n {vdd*data_on} 158.020n 0 158.980n 0 159.020n {vdd*data_on} 161.980n {vdd*data_on}
+ 162.020n 0 162.980n 0 163.020n {vdd*data_on} 165.980n {vdd*data_on} 166.020n 0 167.980n 0
+ 168.020n {vdd*data_on} 169.980n {vdd*data_on} 170.020n 0 171.980n 0 172.020n {vdd*data_on} 172.980n {vdd*data_on}
+ 173.020n 0 173.980n 0 174.020n {vdd*data_on} 174.980n {vdd*data_on} 175.020n 0 175.980n 0
+ 176.020n {vdd*data_on} 176.980n {vdd*data_on} 177.020n 0 177.980n 0 178.020n {vdd*data_on} 184.980n {vdd*data_on}
+ 185.020n 0
+ )
* 1 GHz clock for the clock case, and the post input held at 1
Vclock data_src data_word pulse(0 {vdd*clock_on} 0.48n 40p 40p 460p 1n)
Vpost_hold post_src post_word {vdd*clock_on}
* neighbours, other PRBS7 phases
Vneighbour_a neighbour_a 0 pwl(
+ 0.000n 0 6.980n 0 7.020n {vdd} 8.980n {vdd} 9.020n 0 12.980n 0
+ 13.020n {vdd} 13.980n {vdd} 14.020n 0 14.980n 0 15.020n {vdd} 15.980n {vdd}
+ 16.020n 0 18.980n 0 19.020n {vdd} 22.980n {vdd} 23.020n 0 24.980n 0
+ 25.020n {vdd} 25.980n {vdd} 26.020n 0 28.980n 0 29.020n {vdd} 29.980n {vdd}
+ 30.020n 0 30.980n 0 31.020n {vdd} 32.980n {vdd} 33.020n 0 34.980n 0
+ 35.020n {vdd} 37.980n {vdd} 38.020n 0 38.980n 0 39.020n {vdd} 39.980n {vdd}
+ 40.020n 0 40.980n 0 41.020n {vdd} 41.980n {vdd} 42.020n 0 43.980n 0
+ 44.020n {vdd} 48.980n {vdd} 49.020n 0 49.980n 0 50.020n {vdd} 50.980n {vdd}
+ 51.020n 0 54.980n 0 55.020n {vdd} 57.980n {vdd} 58.020n 0 60.980n 0
+ 61.020n {vdd} 61.980n {vdd} 62.020n 0 63.980n 0 64.020n {vdd} 64.980n {vdd}
+ 65.020n 0 66.980n 0 67.020n {vdd} 68.980n {vdd} 69.020n 0 69.980n 0
+ 70.020n {vdd} 71.980n {vdd} 72.020n 0 72.980n 0 73.020n {vdd} 73.980n {vdd}
+ 74.020n 0 74.980n 0 75.020n {vdd} 76.980n {vdd} 77.020n 0 77.980n 0
+ 78.020n {vdd} 81.980n {vdd} 82.020n 0 82.980n 0 83.020n {vdd} 84.980n {vdd}
+ 85.020n 0 87.980n 0 88.020n {vdd} 89.980n {vdd} 90.020n 0 90.980n 0
+ 91.020n {vdd} 91.980n {vdd} 92.020n 0 93.980n 0 94.020n {vdd} 94.980n {vdd}
+ 95.020n 0 95.980n 0 96.020n {vdd} 98.980n {vdd} 99.020n 0 99.980n 0
+ 100.020n {vdd} 102.980n {vdd} 103.020n 0 104.980n 0 105.020n {vdd} 106.980n {vdd}
+ 107.020n 0 108.980n 0 109.020n {vdd} 109.980n {vdd} 110.020n 0 110.980n 0
+ 111.020n {vdd} 111.980n {vdd} 112.020n 0 112.980n 0 113.020n {vdd} 113.980n {vdd}
+ 114.020n 0 114.980n 0 115.020n {vdd} 121.980n {vdd} 122.020n 0 127.980n 0
+ 128.020n {vdd} 128.980n {vdd} 129.020n 0 133.980n 0 134.020n {vdd} 135.980n {vdd}
+ 136.020n 0 139.980n 0 140.020n {vdd} 140.980n {vdd} 141.020n 0 141.980n 0
+ 142.020n {vdd} 142.980n {vdd} 143.020n 0 145.980n 0 146.020n {vdd} 149.980n {vdd}
+ 150.020n 0 151.980n 0 152.020n {vdd} 152.980n {vdd} 153.020n 0 155.980n 0
+ 156.020n {vdd} 156.980n {vdd} 157.020n 0 157.980n 0 158.020n {vdd} 159.980n {vdd}
+ 160.020n 0 161.980n 0 162.020n {vdd} 164.980n {vdd} 165.020n 0 165.980n 0
+ 166.020n {vdd} 166.980n {vdd} 167.020n 0 167.980n 0 168.020n {vdd} 168.980n {vdd}
+ 169.020n 0 170.980n 0 171.020n {vdd} 175.980n {vdd} 176.020n 0 176.980n 0
+ 177.020n {vdd} 177.980n {vdd} 178.020n 0 181.980n 0 182.020n {vdd}
+ )
Vneighbour_b neighbour_b 0 pwl(
+ 0.000n {vdd} 2.980n {vdd} 3.020n 0 5.980n 0 6.020n {vdd} 8.980n {vdd}
+ 9.020n 0 9.980n 0 10.020n {vdd} 11.980n {vdd} 12.020n 0 12.980n 0
+ 13.020n {vdd} 14.980n {vdd} 15.020n 0 16.980n 0 17.020n {vdd} 17.980n {vdd}
+ 18.020n 0 19.980n 0 20.020n {vdd} 20.980n {vdd} 21.020n 0 21.980n 0
+ 22.020n {vdd} 22.980n {vdd} 23.020n 0 24.980n 0 25.020n {vdd} 25.980n {vdd}
+ 26.020n 0 29.980n 0 30.020n {vdd} 30.980n {vdd} 31.020n 0 32.980n 0
+ 33.020n {vdd} 35.980n {vdd} 36.020n 0 37.980n 0 38.020n {vdd} 38.980n {vdd}
+ 39.020n 0 39.980n 0 40.020n {vdd} 41.980n {vdd} 42.020n 0 42.980n 0
+ 43.020n {vdd} 43.980n {vdd} 44.020n 0 46.980n 0 47.020n {vdd} 47.980n {vdd}
+ 48.020n 0 50.980n 0 51.020n {vdd} 52.980n {vdd} 53.020n 0 54.980n 0
+ 55.020n {vdd} 56.980n {vdd} 57.020n 0 57.980n 0 58.020n {vdd} 58.980n {vdd}
+ 59.020n 0 59.980n 0 60.020n {vdd} 60.980n {vdd} 61.020n 0 61.980n 0
+ 62.020n {vdd} 62.980n {vdd} 63.020n 0 69.980n 0 70.020n {vdd} 75.980n {vdd}
+ 76.020n 0 76.980n 0 77.020n {vdd} 81.980n {vdd} 82.020n 0 83.980n 0
+ 84.020n {vdd} 87.980n {vdd} 88.020n 0 88.980n 0 89.020n {vdd} 89.980n {vdd}
+ 90.020n 0 90.980n 0 91.020n {vdd} 93.980n {vdd} 94.020n 0 97.980n 0
+ 98.020n {vdd} 99.980n {vdd} 100.020n 0 100.980n 0 101.020n {vdd} 103.980n {vdd}
+ 104.020n 0 104.980n 0 105.020n {vdd} 105.980n {vdd} 106.020n 0 107.980n 0
+ 108.020n {vdd} 109.980n {vdd} 110.020n 0 112.980n 0 113.020n {vdd} 113.980n {vdd}
+ 114.020n 0 114.980n 0 115.020n {vdd} 115.980n {vdd} 116.020n 0 116.980n 0
+ 117.020n {vdd} 118.980n {vdd} 119.020n 0 123.980n 0 124.020n {vdd} 124.980n {vdd}
+ 125.020n 0 125.980n 0 126.020n {vdd} 129.980n {vdd} 130.020n 0 132.980n 0
+ 133.020n {vdd} 135.980n {vdd} 136.020n 0 136.980n 0 137.020n {vdd} 138.980n {vdd}
+ 139.020n 0 139.980n 0 140.020n {vdd} 141.980n {vdd} 142.020n 0 143.980n 0
+ 144.020n {vdd} 144.980n {vdd} 145.020n 0 146.980n 0 147.020n {vdd} 147.980n {vdd}
+ 148.020n 0 148.980n 0 149.020n {vdd} 149.980n {vdd} 150.020n 0 151.980n 0
+ 152.020n {vdd} 152.980n {vdd} 153.020n 0 156.980n 0 157.020n {vdd} 157.980n {vdd}
+ 158.020n 0 159.980n 0 160.020n {vdd} 162.980n {vdd} 163.020n 0 164.980n 0
+ 165.020n {vdd} 165.980n {vdd} 166.020n 0 166.980n 0 167.020n {vdd} 168.980n {vdd}
+ 169.020n 0 169.980n 0 170.020n {vdd} 170.980n {vdd} 171.020n 0 173.980n 0
+ 174.020n {vdd} 174.980n {vdd} 175.020n 0 177.980n 0 178.020n {vdd} 179.980n {vdd}
+ 180.020n 0 181.980n 0 182.020n {vdd} 183.980n {vdd} 184.020n 0
+ )

* KIT BUFFERS
Xbuf_data data_src 0 0 vdd_logic vdd_logic data sky130_fd_sc_hd__buf_2
Xbuf_post post_src 0 0 vdd_logic vdd_logic post sky130_fd_sc_hd__buf_2

* DRIVER AT CODE 11
Xpredriver_main data up upb dn dnb vdd_main_pre 0 tx_predriver
Xpredriver_post post post_up post_upb post_dn post_dnb vdd_post_pre 0 tx_predriver
Xdriver up upb dn dnb post_up post_upb post_dn post_dnb vdd_driver vdd_driver 0 vdd_driver 0 near_m vdd_driver 0 sc_driver
Xdriver_wires xdriver.up_plate xdriver.dn_plate xdriver.up_line xdriver.dn_line xdriver.upb_buf xdriver.dn_buf xdriver.up_line_pcb xdriver.dn_line_pc near_m 0 sc_driver_wires

* CHANNEL
Xchannel near_a near_m near_b far_a far_m far_b 0 channel_ladder
Xpad_near_a near_a vdd_pads 0 pad_esd
Xpad_near_m near_m vdd_pads 0 pad_esd
Xpad_near_b near_b vdd_pads 0 pad_esd
Xpad_far_a far_a vdd_pads 0 pad_esd
Xpad_far_m far_m vdd_pads 0 pad_esd
Xpad_far_b far_b vdd_pads 0 pad_esd
Cslicers far_m 0 20f $ four slicer inputs
Cdrive_a near_a drive_a 220f
Rdrive_a drive_a neighbour_a 200
Rbias_a near_a mid 10k
Cdrive_b near_b drive_b 220f
Rdrive_b drive_b neighbour_b 200
Rbias_b near_b mid 10k

* START AT VDD/2
* The wires have no DC path, and start where the link settles.
.ic v(near_a)={vdd/2} v(near_m)={vdd/2} v(near_b)={vdd/2} v(far_a)={vdd/2} v(far_m)={vdd/2} v(far_b)={vdd/2}

.tran 10p 186n 0 20p

.control
set noaskquit
let failures = 0

run
let vmid = v(mid)[0]

* NEAR END AND MEANS
let near_max = -1e9
meas tran near_max max v(near_m) from=18n to=50n
if near_max < -1e8
  echo error: near_max found no event
  let failures = failures + 1
end
let near_min = -1e9
meas tran near_min min v(near_m) from=18n to=50n
if near_min < -1e8
  echo error: near_min found no event
  let failures = failures + 1
end
let mean_1010 = -1e9
meas tran mean_1010 avg v(far_m) from=18n to=50n
if mean_1010 < -1e8
  echo error: mean_1010 found no event
  let failures = failures + 1
end
let mean_prbs = -1e9
meas tran mean_prbs avg v(far_m) from=50n to=177n
if mean_prbs < -1e8
  echo error: mean_prbs found no event
  let failures = failures + 1
end

* ENERGY OVER THE CHECKED PRBS7 BITS
let charge_main_pre = -1e9
meas tran charge_main_pre integ i(vdd_main_pre) from=50n to=177n
if charge_main_pre < -1e8
  echo error: charge_main_pre found no event
  let failures = failures + 1
end
let charge_post_pre = -1e9
meas tran charge_post_pre integ i(vdd_post_pre) from=50n to=177n
if charge_post_pre < -1e8
  echo error: charge_post_pre found no event
  let failures = failures + 1
end
let charge_driver = -1e9
meas tran charge_driver integ i(vdd_driver) from=50n to=177n
if charge_driver < -1e8
  echo error: charge_driver found no event
  let failures = failures + 1
end

let bits = 127
let near_swing = 1000 * (near_max - near_min)
let far_mean_1010 = 1000 * (mean_1010 - vmid)
let far_mean_prbs = 1000 * (mean_prbs - vmid)
let energy_main_pre = -1e12 * 2 * vmid * charge_main_pre / bits
let energy_post_pre = -1e12 * 2 * vmid * charge_post_pre / bits
let energy_driver = -1e12 * 2 * vmid * charge_driver / bits
let energy_total = energy_main_pre + energy_post_pre + energy_driver

* IN TO PAD DELAY
* predriver input to the near-end crossing of VDD/2, both edges, late in the preamble
let in_rise = -1e9
meas tran in_rise when v(data)=$&vmid rise=1 td=41.5n
if in_rise < -1e8
  echo error: in_rise found no event
  let failures = failures + 1
end
let pad_rise = -1e9
meas tran pad_rise when v(near_m)=$&vmid rise=1 td=41.5n
if pad_rise < -1e8
  echo error: pad_rise found no event
  let failures = failures + 1
end
let in_fall = -1e9
meas tran in_fall when v(data)=$&vmid fall=1 td=42.5n
if in_fall < -1e8
  echo error: in_fall found no event
  let failures = failures + 1
end
let pad_fall = -1e9
meas tran pad_fall when v(near_m)=$&vmid fall=1 td=42.5n
if pad_fall < -1e8
  echo error: pad_fall found no event
  let failures = failures + 1
end
let delay_rise = 1e12 * (pad_rise - in_rise)
let delay_fall = 1e12 * (pad_fall - in_fall)

echo near_swing_mv = $&near_swing
echo far_mean_1010_mv = $&far_mean_1010
echo far_mean_prbs_mv = $&far_mean_prbs
echo delay_rise_ps = $&delay_rise
echo delay_fall_ps = $&delay_fall
echo energy_main_predriver_pj = $&energy_main_pre
echo energy_post_predriver_pj = $&energy_post_pre
echo energy_driver_pj = $&energy_driver
echo energy_data_total_pj = $&energy_total
* EYE OVER THE CHECKED PRBS7 BITS
* Bits are labelled from the sent pattern. The far-end crossing of a
* preamble rising edge sets the UI grid, and each of 32 phases keeps the
* lowest one and the highest zero.
let t_far = -1e9
meas tran t_far when v(far_m)=$&vmid rise=1 td=41.8n
if t_far < -1e8
  echo error: t_far found no event
  let failures = failures + 1
end
let origin = t_far - 40e-9
set origin_value = $&origin
set mid_value = $&vmid
* linearize makes a new plot, so the scalars are carried over as variables
linearize v(far_m)
let origin = $origin_value
let vmid = $mid_value
let wave = v(far_m)
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let step = time[1] - time[0]
let lowest_one = vector(32) * 0 + 10
let highest_zero = vector(32) * 0 - 10
let bit = 0
while bit < 127
  let phase = 0
  while phase < 32
    let t = origin + (bit + 48) * 1e-9 + (phase + 0.5) * 31.25e-12
    let index = floor(t / step)
    let fraction = t / step - index
    let sample = wave[index] + fraction * (wave[index + 1] - wave[index])
    if sent[bit] > 0.5
      if sample < lowest_one[phase]
        let lowest_one[phase] = sample
      end
    else
      if sample > highest_zero[phase]
        let highest_zero[phase] = sample
      end
    end
    let phase = phase + 1
  end
  let bit = bit + 1
end
let opening = lowest_one - highest_zero
let eye_height = 1000 * vecmax(opening)
let open_phases = 0
let phase = 0
while phase < 32
  if lowest_one[phase] > vmid
    if highest_zero[phase] < vmid
      let open_phases = open_phases + 1
    end
  end
  let phase = phase + 1
end
let eye_width = open_phases / 32
echo far_eye_height_mv = $&eye_height
echo far_eye_width_ui = $&eye_width


* CLOCK CASE
* 1 GHz on the main input, post input held at 1, 40 ns
destroy all
alterparam data_on=0
alterparam clock_on=1
reset
tran 10p 40n 0 20p
let vmid = v(mid)[0]
let clock_mean = -1e9
meas tran clock_mean avg v(far_m) from=20n to=40n
if clock_mean < -1e8
  echo error: clock_mean found no event
  let failures = failures + 1
end
let clock_mean_late = -1e9
meas tran clock_mean_late avg v(far_m) from=35n to=40n
if clock_mean_late < -1e8
  echo error: clock_mean_late found no event
  let failures = failures + 1
end
let clock_max = -1e9
meas tran clock_max max v(far_m) from=20n to=40n
if clock_max < -1e8
  echo error: clock_max found no event
  let failures = failures + 1
end
let clock_min = -1e9
meas tran clock_min min v(far_m) from=20n to=40n
if clock_min < -1e8
  echo error: clock_min found no event
  let failures = failures + 1
end
let clock_near_max = -1e9
meas tran clock_near_max max v(near_m) from=20n to=40n
if clock_near_max < -1e8
  echo error: clock_near_max found no event
  let failures = failures + 1
end
let clock_near_min = -1e9
meas tran clock_near_min min v(near_m) from=20n to=40n
if clock_near_min < -1e8
  echo error: clock_near_min found no event
  let failures = failures + 1
end
let clock_charge_pre = -1e9
meas tran clock_charge_pre integ i(vdd_main_pre) from=20n to=40n
if clock_charge_pre < -1e8
  echo error: clock_charge_pre found no event
  let failures = failures + 1
end
let clock_charge_driver = -1e9
meas tran clock_charge_driver integ i(vdd_driver) from=20n to=40n
if clock_charge_driver < -1e8
  echo error: clock_charge_driver found no event
  let failures = failures + 1
end
let clock_far_mean = 1000 * (clock_mean - vmid)
let clock_far_mean_late = 1000 * (clock_mean_late - vmid)
let clock_far_swing = 1000 * (clock_max - clock_min)
let clock_near_swing = 1000 * (clock_near_max - clock_near_min)
let clock_power_pre = -1e3 * 2 * vmid * clock_charge_pre / 20e-9
let clock_power_driver = -1e3 * 2 * vmid * clock_charge_driver / 20e-9
let clock_power = clock_power_pre + clock_power_driver
echo clock_far_mean_mv = $&clock_far_mean
echo clock_far_mean_late_mv = $&clock_far_mean_late
echo clock_far_swing_mv = $&clock_far_swing
echo clock_near_swing_mv = $&clock_near_swing
echo clock_predriver_mw = $&clock_power_pre
echo clock_driver_mw = $&clock_power_driver
echo clock_power_mw = $&clock_power
if failures > 0
  quit 1
end
.endc
.end
