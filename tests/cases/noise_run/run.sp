* ==========================================================================================
* run.sp: a noise run's deck header, for the noise sum check
* ==========================================================================================
.temp 27
.include cells.spice
.end
