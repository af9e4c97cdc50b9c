# tapcell puts a checkerboard with twice the distance between taps in a row and the tap at each row
# end, so 15 um keeps every device within the template's 18 um of a tie
cut_rows
tapcell -distance 15 -tapcell_master tap -endcap_master tap
