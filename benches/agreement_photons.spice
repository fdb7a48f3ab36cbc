* Photon triggers of the agreement bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 181.5194n 0 181.5694n {vdd} 182.0194n {vdd} 182.0694n 0 1181.5194n 0
+ 1181.5694n {vdd} 1182.0194n {vdd} 1182.0694n 0 2318.7069n 0 2318.7569n {vdd} 2319.2069n {vdd}
+ 2319.2569n 0 3318.7069n 0 3318.7569n {vdd} 3319.2069n {vdd} 3319.2569n 0 4435.8944n 0
+ 4435.9444n {vdd} 4436.3944n {vdd} 4436.4444n 0 5435.8944n 0 5435.9444n {vdd} 5436.3944n {vdd}
+ 5436.4444n 0 6553.0819n 0 6553.1319n {vdd} 6553.5819n {vdd} 6553.6319n 0 7553.0819n 0
+ 7553.1319n {vdd} 7553.5819n {vdd} 7553.6319n 0 8690.2694n 0 8690.3194n {vdd} 8690.7694n {vdd}
+ 8690.8194n 0 9690.2694n 0 9690.3194n {vdd} 9690.7694n {vdd} 9690.8194n 0 10807.4569n 0
+ 10807.5069n {vdd} 10807.9569n {vdd} 10808.0069n 0 11807.4569n 0 11807.5069n {vdd} 11807.9569n {vdd}
+ 11808.0069n 0 12064.6444n 0 12064.6944n {vdd} 12065.1444n {vdd} 12065.1944n 0 13064.6444n 0
+ 13064.6944n {vdd} 13065.1444n {vdd} 13065.1944n 0)
