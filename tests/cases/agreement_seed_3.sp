* run at tt, 1.2 V, -40 C
.param MC_MM_SWITCH=1
.option seed=3 
.temp -40
