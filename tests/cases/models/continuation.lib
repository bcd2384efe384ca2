* Model sections with continuation lines, for the section reader's tests

.lib unended
.param u=1

.lib comment
.param a=1
* a comment between a card and its + line
+ b=2

+ c=4
.endl comment

.lib device
.param a=1
r9 9 0 1
+ d=8
.param e=16
.endl device

.lib include
.param a=1
.include params.spice
+ b=2
.endl include

.lib start
* a comment between the section's .lib line and a + line
+ b=2
.param a=1
.endl start
