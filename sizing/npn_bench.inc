* npn13G2 small-signal and noise bench at VCE = 1.0 V

.param nx=2

* Y PARAMETERS, BASE DRIVEN
vba ba 0 dc 0.8 ac 1
vca ca 0 dc 1.0
xqa ca ba 0 0 npn13G2 Nx={nx}

* Y PARAMETERS, COLLECTOR DRIVEN
vbb bb 0 dc 0.8
vcb cb 0 dc 1.0 ac 1
xqb cb bb 0 0 npn13G2 Nx={nx}

* NOISE, SOURCE IMPEDANCE rsn + lsn + csn
* rsn is noiseless, so the input-referred noise holds the device alone
vsn sn 0 dc 0 ac 1
rsn sn sl 50 noisy=0
lsn sl sc 138p
csn sc bn 50f
vbn bdc 0 dc 0.8
lbn bdc bn 1
vcn cn 0 dc 1.0
xqn cn bn 0 0 npn13G2 Nx={nx}
hout out 0 vcn 1

.control
set noaskquit

* source impedances for the noise fit, near a circle of |gamma| = 0.5 about 50 ohm
compose rs_list values 50 150 40 18 18 40 10
compose ls_list values 138p 138p 271p 176p 101p 5p 138p

foreach celsius $temps
  foreach nx 2 4 6 8 10
    alterparam nx=$nx
    reset
    option temp=$celsius

    dc vba 0.55 1.1 1m
    let ica = -i(vca)
    set dcplot = $curplot

    foreach density 0.1 0.1259 0.1585 0.1995 0.2512 0.3162 0.3981 0.5012 0.631 0.7943 1.0 1.259 1.585 1.995 2.512 3.162 3.981
      setplot $dcplot
      let target = $density * $nx * 1e-3
      let vbt = -1
      meas dc vbt find v(ba) when ica=$&target
      if vbt < 0
        echo "error meas corner=$corner temp=$celsius nx=$nx density=$density"
        quit 1
      end
      let vbe_set = vbt
      alter vba dc = $&vbe_set
      alter vbb dc = $&vbe_set
      alter vbn dc = $&vbe_set

      * OPERATING POINT
      op
      let ic = -i(vca)
      let vbe = v(ba)
      echo "point corner=$corner temp=$celsius nx=$nx density=$density ic=$&ic vbe=$&vbe"
      destroy $curplot

      * Y PARAMETERS
      foreach freq 1e9 20e9 57e9 60.5e9 64e9
        ac lin 1 $freq $freq
        let y11 = -i(vba)
        let y21 = -i(vca)
        let y12 = -i(vbb)
        let y22 = -i(vcb)
        let y11r = real(y11)
        let y11i = imag(y11)
        let y12r = real(y12)
        let y12i = imag(y12)
        let y21r = real(y21)
        let y21i = imag(y21)
        let y22r = real(y22)
        let y22i = imag(y22)
        echo "yparam corner=$corner temp=$celsius nx=$nx density=$density freq=$freq y11r=$&y11r y11i=$&y11i y12r=$&y12r y12i=$&y12i y21r=$&y21r y21i=$&y21i y22r=$&y22r y22i=$&y22i"
        destroy $curplot
      end

      * NOISE AGAINST SOURCE IMPEDANCE
      foreach k 0 1 2 3 4 5 6
        let rs = rs_list[$k]
        let ls = ls_list[$k]
        alter rsn = $&rs
        alter lsn = $&ls
        foreach freq 57e9 60.5e9 64e9
          noise v(out) vsn lin 1 $freq $freq
          let vin = inoise_spectrum
          let rsv = @rsn[resistance]
          let lsv = @lsn[inductance]
          let csv = @csn[capacitance]
          echo "noise corner=$corner temp=$celsius nx=$nx density=$density freq=$freq rs=$&rsv ls=$&lsv cs=$&csv inoise=$&vin"
          destroy $curplot
        end
      end
    end
  end
end
echo "done corner=$corner"
.endc
