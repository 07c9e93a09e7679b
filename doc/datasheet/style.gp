# SHARED STYLE
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set termoption noenhanced
set grid lc rgb "#d8d8d8"
set key top left box opaque
set style line 1 lc rgb "#1f5fa8" lw 1.5 pt 7 ps 0.5
set style line 2 lc rgb "#2a8a3c" lw 1.5 pt 5 ps 0.5
set style line 3 lc rgb "#c0392b" lw 1.5 pt 9 ps 0.5
set style line 9 lc rgb "#808080" lw 1 dt 2

if (!exists("data")) data = "build/datasheet/spec"
corners = "typical slow_cold fast_hot"
