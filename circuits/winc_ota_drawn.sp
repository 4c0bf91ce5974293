.subckt winc_ota_drawn vdd vss inp inn out en en_n ig vbt vbg vbnc vbp vbpc

* The drawn OTA on its own, so that the OTA bench simulates its extraction
x1 vdd vss inp inn out en en_n ig vbt vbg vbnc vbp vbpc winc_ota
.ends winc_ota_drawn
