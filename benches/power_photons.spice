* Photon triggers of the power bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 312.5350n 0 312.5850n {vdd} 313.0350n {vdd} 313.0850n 0 2312.5350n 0
+ 2312.5850n {vdd} 2313.0350n {vdd} 2313.0850n 0 4312.5350n 0 4312.5850n {vdd} 4313.0350n {vdd}
+ 4313.0850n 0)
