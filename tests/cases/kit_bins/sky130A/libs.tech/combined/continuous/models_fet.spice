* model bins in the kit's form, for kit_bounds
.subckt narrow_last d g s b mult=1
.param l = 1 w = 1
Mnarrow_last d g s b bins l = {l} w = {w}
.model bins.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 5E-6 version = 4.5
.model bins.2 nmos
+ level = 54 lmin = 1E-6 lmax = 3E-5 wmin = 1E-6
+ wmax = 5E-6 version = 4.5
.model bins.3 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 5E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.model bins.4 nmos
+ level = 54 lmin = 8E-6 lmax = 1.2E-5 wmin = 5E-7
+ wmax = 1E-6 version = 4.5
.ends narrow_last

.subckt narrow_first d g s b mult=1
.param l = 1 w = 1
Mnarrow_first d g s b bins l = {l} w = {w}
.model bins.1 nmos
+ level = 54 lmin = 8E-6 lmax = 1.2E-5 wmin = 5E-7
+ wmax = 1E-6 version = 4.5
.model bins.2 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 5E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.model bins.3 nmos
+ level = 54 lmin = 1E-6 lmax = 3E-5 wmin = 1E-6
+ wmax = 5E-6 version = 4.5
.ends narrow_first

.subckt no_lmax d g s b mult=1
.model bins.1 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 5E-7
.model bins.2 nmos
+ level = 54 lmin = 8E-6 wmin = 5E-7
.ends no_lmax

.subckt garbled_wmin d g s b mult=1
.model bins.1 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = {wbin}
.ends garbled_wmin

.subckt twice d g s b mult=1
.model bins.1 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 5E-7
.ends twice

.subckt twice d g s b mult=1
.model bins.1 nmos
+ level = 54 lmin = 5E-7 lmax = 8E-6 wmin = 5E-7
.ends twice
