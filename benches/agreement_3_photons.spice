* Photon triggers of the agreement_3 bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 690.2694n 0 690.3194n {vdd} 690.7694n {vdd} 690.8194n 0 1690.2694n 0
+ 1690.3194n {vdd} 1690.7694n {vdd} 1690.8194n 0 2807.4569n 0 2807.5069n {vdd} 2807.9569n {vdd}
+ 2808.0069n 0 3807.4569n 0 3807.5069n {vdd} 3807.9569n {vdd} 3808.0069n 0 4064.6444n 0
+ 4064.6944n {vdd} 4065.1444n {vdd} 4065.1944n 0 5064.6444n 0 5064.6944n {vdd} 5065.1444n {vdd}
+ 5065.1944n 0)
