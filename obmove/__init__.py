"""obmove: moves SKY130 standard cells onto the 4.07 um thick-oxide row."""
