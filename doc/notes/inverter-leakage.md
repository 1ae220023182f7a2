# Leakage of the level inverters

Long-channel nMOS devices were planned for the VDDA level inverters to keep their off-current low. In this kit the long-channel sg13_lv_nmos has a lower threshold than the minimum-length one. At ff_hot a 0.5 um wide device at 1.32 V leaks 4.2 nA at L = 1 um but 0.3 nA at L = 0.13 um.

Each inverter in pd_switch therefore uses two minimum-length nMOS in series (80 pA off at ff_hot) under a pMOS with L = 1 um (60 pA). With the 20 um header, the whole cell draws 2.1 nA from VDDA at ff_hot with EN low.
