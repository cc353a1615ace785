* LO DRIVE OF THE PAIR
* Each balun must receive the 0 dBm of the single macro, so the pin takes 3 dB for the split plus the
* network's largest loss over the corners (0.65 dB at ss)
.param lo_iq_dbm=3.7
.param lo_iq_emf={0.6325*pwr(10, lo_iq_dbm/20)}
