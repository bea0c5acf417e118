* model_code: both DACs' switch gates at .param code, driven at vdd levels, and the test mux in normal mode
Vt0 t0 0 {vdd*(code>0)}
Vtb0 tb0 0 {vdd*(code<=0)}
Vt1 t1 0 {vdd*(code>1)}
Vtb1 tb1 0 {vdd*(code<=1)}
Vt2 t2 0 {vdd*(code>2)}
Vtb2 tb2 0 {vdd*(code<=2)}
Vt3 t3 0 {vdd*(code>3)}
Vtb3 tb3 0 {vdd*(code<=3)}
Vt4 t4 0 {vdd*(code>4)}
Vtb4 tb4 0 {vdd*(code<=4)}
Vt5 t5 0 {vdd*(code>5)}
Vtb5 tb5 0 {vdd*(code<=5)}
Vt6 t6 0 {vdd*(code>6)}
Vtb6 tb6 0 {vdd*(code<=6)}
Vt7 t7 0 {vdd*(code>7)}
Vtb7 tb7 0 {vdd*(code<=7)}
Vt8 t8 0 {vdd*(code>8)}
Vtb8 tb8 0 {vdd*(code<=8)}
Vt9 t9 0 {vdd*(code>9)}
Vtb9 tb9 0 {vdd*(code<=9)}
Vt10 t10 0 {vdd*(code>10)}
Vtb10 tb10 0 {vdd*(code<=10)}
Vt11 t11 0 {vdd*(code>11)}
Vtb11 tb11 0 {vdd*(code<=11)}
Vt12 t12 0 {vdd*(code>12)}
Vtb12 tb12 0 {vdd*(code<=12)}
Vt13 t13 0 {vdd*(code>13)}
Vtb13 tb13 0 {vdd*(code<=13)}
Vt14 t14 0 {vdd*(code>14)}
Vtb14 tb14 0 {vdd*(code<=14)}
Vt15 t15 0 0
Vtb15 tb15 0 {vdd}
Vt16 t16 0 0
Vtb16 tb16 0 {vdd}
