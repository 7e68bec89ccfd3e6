# a strap from TopMetal1 down to the stripes of a device, with a known number of cuts at each level
set pieces {
    {metal TopMetal1 20.0 4.0 1 through}
    {via TopVia1 50}
    {via Via4 100}
    {via Via3 120}
    {via Via2 150}
    {metal Metal2 10.0 0.5 20 end}
    {via Via1 200}
}
