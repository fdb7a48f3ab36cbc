* Photon triggers of the agreement_1 bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 181.5194n 0 181.5694n {vdd} 182.0194n {vdd} 182.0694n 0 1181.5194n 0
+ 1181.5694n {vdd} 1182.0194n {vdd} 1182.0694n 0 2318.7069n 0 2318.7569n {vdd} 2319.2069n {vdd}
+ 2319.2569n 0 3318.7069n 0 3318.7569n {vdd} 3319.2069n {vdd} 3319.2569n 0)
