[[spec]]
name = "gain"
min = 3.75
max = = 6.25
