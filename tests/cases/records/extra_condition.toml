# Figures of the test tables with a condition on a row that the configuration lacks

[condition]
wakeup = "after a park"
