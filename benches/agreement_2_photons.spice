* Photon triggers of the agreement_2 bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 435.8944n 0 435.9444n {vdd} 436.3944n {vdd} 436.4444n 0 1435.8944n 0
+ 1435.9444n {vdd} 1436.3944n {vdd} 1436.4444n 0 2553.0819n 0 2553.1319n {vdd} 2553.5819n {vdd}
+ 2553.6319n 0 3553.0819n 0 3553.1319n {vdd} 3553.5819n {vdd} 3553.6319n 0)
