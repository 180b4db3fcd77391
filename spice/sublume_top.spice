* Sublume channel

.subckt sublume_top in_p in_n iref bias_code3 bias_code2 bias_code1 bias_code0
+ mod_code3 mod_code2 mod_code1 mod_code0 force force_data bias_only out sense signal_detect
+ vdda vccd vss vpn

* supply detectors
xvccd_ok vccd vccd_absent vdda vss sublume_vccd_ok
xpor vccd_absent force_h force_data_h hold force_gated force_data_gated vdda vss sublume_por

* level shifters
xls_bias3 bias_code3 bias_h3 bias_hb3 hold vccd vdda vss sublume_ls
xls_bias2 bias_code2 bias_h2 bias_hb2 hold vccd vdda vss sublume_ls
xls_bias1 bias_code1 bias_h1 bias_hb1 hold vccd vdda vss sublume_ls
xls_bias0 bias_code0 bias_h0 bias_hb0 hold vccd vdda vss sublume_ls
xls_mod3 mod_code3 mod_h3 mod_hb3 hold vccd vdda vss sublume_ls
xls_mod2 mod_code2 mod_h2 mod_hb2 hold vccd vdda vss sublume_ls
xls_mod1 mod_code1 mod_h1 mod_hb1 hold vccd vdda vss sublume_ls
xls_mod0 mod_code0 mod_h0 mod_hb0 hold vccd vdda vss sublume_ls
xls_force force force_h force_hb hold vccd vdda vss sublume_ls
xls_data force_data force_data_h force_data_hb hold vccd vdda vss sublume_ls
xls_bias_only bias_only bias_only_h bias_only_hb hold vccd vdda vss sublume_ls

* bias and DACs
* The bias block takes the VCCD hold alone. Enabling its modulation path late, together with the
* codes, kicks IREF and every mirror of it, which upsets the decision stage as the laser turns on.
xbias iref bias_h3 bias_h2 bias_h1 bias_h0 mod_h3 mod_h2 mod_h1 mod_h0 vccd_absent
+ vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias

* data path
xrx in_p in_n rx_p rx_n vbp vdda vss sublume_rx
xdetect rx_p rx_n vbp hold detect signal_detect vccd vdda vss sublume_detect
xdecision rx_p rx_n vbp force_gated force_data_gated bias_only_h detect push_d push_db pull_d pull_db vdda vss
+ sublume_decision

* output stage, sense replica and dummy load loop
xoutput push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vdda vss vpn sublume_output
xsense push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out sense vbp vdda vss sublume_sense
xdummy_loop push_d push_db pull_d pull_db vb_bias vb_mod vcasp vb_pull vcasn out load_well vbp vdda vss vpn sublume_dummy_loop
.ends sublume_top
