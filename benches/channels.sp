RUDI channel insertion loss

.include benches/channel.sp

* Drive the long channel, 50 ohm a side
Vlong_p src_long_p 0 dc 0 ac 0.5
Vlong_n src_long_n 0 dc 0 ac 0.5 180
Rsrc_long_p src_long_p long_inp 50
Rsrc_long_n src_long_n long_inn 50
Xlong long_inp long_inn long_outp long_outn 0 channel_long
Rload_long_p long_outp 0 50
Rload_long_n long_outn 0 50

* Drive the short channel, 50 ohm a side
Vshort_p src_short_p 0 dc 0 ac 0.5
Vshort_n src_short_n 0 dc 0 ac 0.5 180
Rsrc_short_p src_short_p short_inp 50
Rsrc_short_n src_short_n short_inn 50
Xshort short_inp short_inn short_outp short_outn 0 channel_short
Rload_short_p short_outp 0 50
Rload_short_n short_outn 0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep Sdd21 for the loss plot
ac dec 100 10meg 5g
let sdd21_long_db = db(2*(v(long_outp) - v(long_outn)))
let sdd21_short_db = db(2*(v(short_outp) - v(short_outn)))
wrdata channels_sdd21.dat sdd21_long_db sdd21_short_db

* Take the loss at 1 GHz
* The differential source is 1 V open circuit, so Sdd21 is twice the differential output.
ac lin 1 1g 1g
let long_loss_db = -db(2*(v(long_outp) - v(long_outn)))
let short_loss_db = -db(2*(v(short_outp) - v(short_outn)))
print long_loss_db
print short_loss_db
.endc

.end
