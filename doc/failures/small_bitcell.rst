Smaller bitcell rejected
========================

A cell with a 0.64/0.15 um pull-down and 0.42/0.15 um access devices gave a read SNM of 97.3 mV mean minus three sigma at sf (sigma 29.9 mV) and a write trip of 447 mV at ss (sigma 49.4 mV). A sigma from 30 samples can read 1.21 times low, so that margin over the specification's 80 mV was too thin. The cell went back to a 0.84/0.15 um pull-down and 0.55/0.15 um access devices, which give 146 mV at sf.
