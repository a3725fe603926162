* mr_pfd: tri-state NAND phase-frequency detector with a delayed reset

.subckt mr_pfd_inv vdd vss a y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 ; matches the n device for a mid-rail trip
Nn1 y a vss vss nmos_lvt l=20n nfin=2 ; fanout of two gates
.ends

.subckt mr_pfd_nand2 vdd vss a b y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up, same as the inverter
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up, same as the inverter
Nn1 y a s1 vss nmos_lvt l=20n nfin=3 ; stack of two, widened to keep the fall time
Nn2 s1 b vss vss nmos_lvt l=20n nfin=3 ; stack of two, widened to keep the fall time
.ends

.subckt mr_pfd_nand3 vdd vss a b c y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Np3 y c vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Nn1 y a s1 vss nmos_lvt l=20n nfin=4 ; stack of three, a is the late input and sits on top
Nn2 s1 b s2 vss nmos_lvt l=20n nfin=4 ; stack of three
Nn3 s2 c vss vss nmos_lvt l=20n nfin=4 ; stack of three
.ends

.subckt mr_pfd_nand4 vdd vss a b c d y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Np3 y c vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Np4 y d vdd vdd pmos_lvt l=20n nfin=2 ; parallel pull-up
Nn1 y a s1 vss nmos_lvt l=20n nfin=4 ; stack of four
Nn2 s1 b s2 vss nmos_lvt l=20n nfin=4 ; stack of four
Nn3 s2 c s3 vss nmos_lvt l=20n nfin=4 ; stack of four
Nn4 s3 d vss vss nmos_lvt l=20n nfin=4 ; stack of four
.ends

.subckt mr_pfd_drv vdd vss a y
Np1 y a vdd vdd pmos_lvt l=20n nfin=4 ; drives two 8-fin steering switches of the pump
Nn1 y a vss vss nmos_lvt l=20n nfin=4 ; drives two 8-fin steering switches of the pump
.ends

* Slow inverter for the reset delay
.subckt mr_pfd_slow vdd vss a y
Np1 y a vdd vdd pmos_lvt l=130n nfin=1 ; long channel sets the reset delay, 25 ps or more at ff and -40 C
Nn1 y a vss vss nmos_lvt l=130n nfin=1 ; long channel sets the reset delay, 25 ps or more at ff and -40 C
.ends

.subckt mr_pfd vdd vss ref fb up upb dn dnb

* Input inverters, so the latches act on rising edges
Xir vdd vss ref refb mr_pfd_inv
Xif vdd vss fb fbb mr_pfd_inv

* Reference side
Xa1 vdd vss refb ub a1 mr_pfd_nand2
Xa2 vdd vss a1 a3 a2 mr_pfd_nand2
Xa3 vdd vss a2 rstd a3 mr_pfd_nand2
Xau vdd vss a1 a2 rstd ub mr_pfd_nand3

* Feedback side
Xb1 vdd vss fbb db b1 mr_pfd_nand2
Xb2 vdd vss b1 b3 b2 mr_pfd_nand2
Xb3 vdd vss b2 rstd b3 mr_pfd_nand2
Xbd vdd vss b1 b2 rstd db mr_pfd_nand3

* Reset and its delay
Xrst vdd vss a1 a2 b1 b2 rst mr_pfd_nand4
Xd1 vdd vss rst rd1 mr_pfd_slow
Xd2 vdd vss rd1 rstd mr_pfd_inv

* Output drivers
* The true output goes through an always-on transmission gate so that up and upb
* cross within a few picoseconds, as the pump's steering pairs need.
Xuo1 vdd vss ub ui mr_pfd_inv
Xuo2 vdd vss ui upb mr_pfd_drv
Nut1 ub vdd ut vss nmos_lvt l=20n nfin=2 ; delay match for one inverter
Nut2 ub vss ut vdd pmos_lvt l=20n nfin=2 ; delay match for one inverter
Xuo3 vdd vss ut up mr_pfd_drv
Xdo1 vdd vss db di mr_pfd_inv
Xdo2 vdd vss di dnb mr_pfd_drv
Ndt1 db vdd dt vss nmos_lvt l=20n nfin=2 ; delay match for one inverter
Ndt2 db vss dt vdd pmos_lvt l=20n nfin=2 ; delay match for one inverter
Xdo3 vdd vss dt dn mr_pfd_drv

* Wire load
Cw1 refb vss {0.15f*wire}
Cw2 fbb vss {0.15f*wire}
Cw3 a1 vss {0.15f*wire}
Cw4 a2 vss {0.15f*wire}
Cw5 a3 vss {0.15f*wire}
Cw6 ub vss {0.15f*wire}
Cw7 b1 vss {0.15f*wire}
Cw8 b2 vss {0.15f*wire}
Cw9 b3 vss {0.15f*wire}
Cw10 db vss {0.15f*wire}
Cw11 rst vss {0.15f*wire}
Cw12 rd1 vss {0.15f*wire}
Cw15 rstd vss {0.15f*wire}
Cw16 ui vss {0.15f*wire}
Cw17 ut vss {0.15f*wire}
Cw18 di vss {0.15f*wire}
Cw19 dt vss {0.15f*wire}
Cw20 up vss {0.15f*wire}
Cw21 upb vss {0.15f*wire}
Cw22 dn vss {0.15f*wire}
Cw23 dnb vss {0.15f*wire}

.ends
