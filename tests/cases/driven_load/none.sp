* Deck without DRIVEN_LOAD

R1 vdd 0 1meg

.end
