* Unreadable assignment on line 4
.param
+ good = 1
+ bad = 1.5x
