* Copies of M_P and M_M at the core's gate and drain voltages, read by conversion.sp and the
* calibration bench's static deck. The extracted core has no single M_P or M_M to probe, so gm,
* I_M and V_DSAT are read from these copies. Keep their size equal to the core's.
Egrf grf_copy 0 xmix.xcore.grf 0 1
Edp dp_copy 0 xmix.xcore.dp 0 1
XMrfp_copy dp_copy grf_copy 0 0 sg13_lv_nmos w=300u l=0.2u ng=12 m=1
Egmm gmm_copy 0 xmix.xcore.gmm 0 1
Edm dm_copy 0 xmix.xcore.dm 0 1
XMrfm_copy dm_copy gmm_copy 0 0 sg13_lv_nmos w=300u l=0.2u ng=12 m=1
