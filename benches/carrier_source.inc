* 50 ohm carrier source into rfin; v(amp) is the pin amplitude, and kcal takes the
* correction from an ac run so that the pin carries it
vkcal kcal 0 1
brf osc 0 v = v(amp) * v(kcal) * sin(2 * pi * 433.92e6 * time)
vcal osc src dc 0 ac 1
rsrc src rfin 50
