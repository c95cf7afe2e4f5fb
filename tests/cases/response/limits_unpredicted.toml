# A binding row whose figure the tool does not predict

kind = "analog"

[[spec]]
name = "sqnr"
figure = "loop.sqnr_db"
min = 105
unit = "dB"
about = "behavioural loop SQNR at -3.7 dBFS, here without the stretch flag"
