* Parameter reader case: suffixes, continuation and comments
.param plain = 1.5u big=2MEG ; two on one line
.param
+ tiny = 3F  $ upper-case suffix
* comment line between continuation lines

+ ratio = '2 * plain'  braced = {big/2}
+
.subckt inner a b w=1
.param hidden = 5
.ends inner
.PARAM Last = -0.025u
