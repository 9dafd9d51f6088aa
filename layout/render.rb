# ==============================================================================
# render.rb    Datasheet picture of the drawn core
# ==============================================================================
# KLayout is scripted in Ruby or Python only, so this one step is Ruby.
#
#   klayout -zz -r layout/render.rb -rd gds=IN.gds -rd lyp=LAYERS.lyp -rd png=OUT.png

view = RBA::LayoutView.new
view.load_layout($gds, true)
view.load_layer_props($lyp)
view.max_hier
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit
view.save_image($png, 900, 560)
